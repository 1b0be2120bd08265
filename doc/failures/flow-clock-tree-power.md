# Logic flow: the stock clock tree drew a third of the power

## Symptom
The first routed controller drew 112 uW at tt with the locked workload, of which the clock tree took 53 uW. The tree held 16 clkbuf_16 cells for 69 registers at 12.288 MHz.

## Cause
The tree builder picks its buffers from the platform's list, which starts at clkbuf_16, and it sizes for skew, not power. At this clock rate each clkbuf_16 costs about 2 uW of internal power alone, while every register's clock pin needs only a small drive.

## Fix
The flow gives the tree builder clkbuf_2 and clkbuf_4 only (CTS_BUF_LIST). The tree then drew 24 uW and the block 84 uW, with the same slack at both corners. The 38 uW in the registers is their own clock pins, which toggle every cycle because the searches are held by enables, not by gated clocks.
