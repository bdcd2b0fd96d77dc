# Tile16 (not built yet)

The 16x16 tile has no schematic, layout or bench yet. This note holds the rules that its testbench must follow when it is written, so that they are not lost before then. Each one is a row of signoff/pending until the tile lands.

## Read cycle

The tile reads at a 10 ns cycle, with RWL high for 4 ns and 50 ps edges. PRE_N releases the read bit lines 0.2 ns before RWL rises and precharges them again 0.1 ns after it falls. benches/disturb.sp reads a row at this cycle, and its figures in doc/footer.md hold only for a tile that reads no faster. SAE fires at a fixed delay inside the 4 ns, which the tile bench will state.

A column is never written while one of its rows is read, because WBL and WBLB couple into the floating read bit line in every cell of the column.

## Read margin against VREF

The tile bench runs without mismatch, so its sense amplifiers have almost no random offset, and a bit that reaches SAE only a few millivolts on the right side of VREF still reads correctly there. A real amplifier with a residual offset inside the 15 mV limit would misread it.

- Every read is judged twice, once with VREF moved against the expected bit by the guard and once at its nominal value. A bit is correct only if both reads give the expected value.
- The guard is the 15 mV trimmed-offset limit plus an allowance for the mismatch of the read stack (RA and RD), to be set from the read-current spread of the cell's own mismatch run.
- A stored 0 is judged with VREF moved down (RBL must fall below it), a stored 1 with VREF moved up (RBL must stay above it).
- The swing figure is reported against VREF as well as against VDD, on the weakest column of both rows.
