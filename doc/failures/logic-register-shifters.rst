Register file built as shifters
===============================

The first regs wrote and read every pin's codes through part-selects indexed by the bus pin
(``pu[24 * pin + 6 * level +: 6]``). Yosys built a barrel shifter across the whole 384-bit code vector for
each writer and reader, and regs alone came to 20,907 generic cells. The codes are now arrays of 6-bit
registers written from one decoded enable per pin, and the bus reads one array entry.
