Slicer trim with a second input pair
====================================

A trim pair beside the input pair, with its gates held near vss by the trim ladder, tracked the corners well
but not the references. At the top reference (292 mV) the trim pair's gates sat 0.29 V below the input
gates, took most of the tail current and left the input pair nearly off, so the trim acted far more strongly
there than at the bottom reference. Its gates were also held by 300 kOhm pull-downs, and the gate current of
a 6-fin slvt device (about 9 nA a fin) raised the unselected gate by 16 mV. At tt the +0 and -0 codes then
differed by 6 mV at the bottom reference and by 63 mV at the top one.

The trim now acts on triode sinks on the integration nodes, whose effect depends on their conductance and not
on the input level, and their gates are held by matched 100 kOhm sources with 2 fF of decoupling.
