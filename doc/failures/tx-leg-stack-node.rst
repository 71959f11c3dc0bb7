Stack nodes of the level tristates
==================================

With the level tristates in place, the switch-gate delays of 0-to-2 and 2-to-1 steps came out 2 to 3 ps
later than those of 0-to-1 steps, although the level lines of both arrived within 0.1 ps of each other. In
a tristate whose code bit turns its nmos side off, the node between the enable nmos and the code nmos
floats while the level is not selected, and the pmos side's node does the same for the other code value.
The transient bench measured the first step of each kind after its preamble, which (0, 3, 0) never used
levels 1 and 2, so those steps were the first use of their tristates. Their stack nodes still sat at the
power-up operating point, and the enable nmos had to charge them from z.

We tried putting the code device next to z and the enable next to the rail, which leaves no floating
node in the path. That made z carry the stack node of every tristate whose code bit is on, a number that
changes from leg to leg with the codes, and the spread went to 16 ps at tt and 26 ps at ss. The enable is
back next to z. After its first use a stack node holds the charge of its last use, so later steps keep
their usual delay, and the bench's preamble (0 0 0 0 3 3 3 3 0 0 0 0 1 1 2 2 0 0) now visits every level
before it measures. The first use of each level after power-up stays up to 3 ps late, which the training
patterns sent ahead of any data cover.
