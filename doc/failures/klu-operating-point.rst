KLU and the zq block's operating point
======================================

``.options klu`` went into every transient deck through ``lane.TRANSIENT``, after side-by-side runs at tt gave
the same time points and waveforms with 0 to 20 % less CPU. The first wire sweep then stopped at tt and ff in the
zq block's open-pad decay run (``zq_decay``): "Transient op failed, timestep too small", trouble with node
``i_lo``. The same deck at tt with wire = 1 failed with KLU and ran without it. That deck, like the zq block's
other transients, starts from an operating point with gmin stepping off (``gminsteps=0 noopiter``), and KLU does
not find it there. At ss with doubled wire it did.

The zq block's decks now keep the default solver (``zq_block.TRANSIENT``), so they run exactly as before. Every
other transient keeps KLU. The decks that start from rest (``uic``) never ask for an operating point, and the
driver fit's operating point with KLU was checked at tt, ss and ff.
