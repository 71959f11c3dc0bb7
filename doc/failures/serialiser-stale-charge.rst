Serialiser mux stale stack charge
=================================

The second tx_mux4 merged the lanes on a shared node z with one clocked inverter per lane, the two clock
transistors next to z and the data transistor at the rail, and an inverter from z to out. It had no bit errors,
but 10.4 ps of jitter at tt and 20.1 ps at ss, and each edge depended on the bits 2 to 4 UI before it: at ss a
rising edge came 10 ps early after three ones and 6 ps late after three zeros. When a lane's data transistor is
off, the stack nodes above it float and keep the level z had in that lane's previous window. The clock that
opens the window sits next to z, so it tips that old charge onto z at the very edge we time.

Each lane now inverts its data in a static inverter and passes it to z through two pass gates in series, the
one that closes the window on the data side and the one that opens it on z's side. The node between them is
driven by the inverter for a whole UI before the window opens, so no lane carries charge from its last window.
