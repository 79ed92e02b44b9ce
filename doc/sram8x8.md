# sherd_sram8x8 (not built yet)

`sherd_sram8x8` holds 8 words of 8 bits, one word to a row of bitcells. The array and its periphery (word-line drivers, precharge, write drivers and sense) sit on a gated rail VDDA, so every word line and bitline swings to the same voltage as the cells. Only the power control and the output isolation stay on VDD. In retention VDDA is held near VRET by an NMOS clamp, and in active mode a PMOS header ties it to VDD. The macro has no clock, and a sequencer outside it drives the phases: PCH_N low in the first half of a 10 ns cycle, WLE high in the second half.

| Port | Direction | Domain | Function |
|---|---|---|---|
| VDD | supply | | 1.2 V, always on |
| VRET | supply | | 0.5 V retention supply |
| VSS | ground | | |
| SLEEP | input | VDD | 1 puts the array in retention |
| ADDR[2:0] | input | VDD | word address |
| PCH_N | input | VDD | 0 precharges both bitlines of every column to VDDA |
| WLE | input | VDD | 1 raises the addressed word line |
| WE | input | VDD | 1 drives DIN onto the bitlines while WLE is high |
| DIN[7:0] | input | VDD | write data |
| DOUT[7:0] | output | VDD | read data, valid before WLE falls, held at 0 while SLEEP is 1 |

## Rules for the user and the sequencer

ADDR, DIN and WE must hold their values after WLE falls until every word line is low. A new address that reaches the row decoder before the word line has fallen opens a second word while the bitlines still carry the written data, and overwrites it. On the lone bitcell (schematic, no bitline or word-line load), a word-line pulse of 20 ps between 20 ps edges already overwrites the cell at tt, ff, fs_hot and the cold slow corners, so no glitch on a row can be tolerated. The hold time will be measured on the extracted macro at the slowest corner and entered here, and the sequencer changes these inputs only after it.

The first read after a long retention may find bitlines that have leaked to near 0 V. The bench therefore pulls every bitline to VSS during the dwell and releases it just before SLEEP falls, so the pattern test covers a wake with discharged bitlines. On the lone bitcell (schematic), a 5 ns word line at 1.2 V onto both bitlines held at 0.35 V or below loses a stored 1 at fs_hot, and at 0.4 V it keeps it at all five corner types run; the precharge must therefore bring both bitlines well above 0.4 V before the first word line rises. If a read then fails, the word lines must stay off after wake until the bitlines are precharged.
