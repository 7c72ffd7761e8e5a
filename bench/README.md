# Benches

The project's own ngspice benches live here. None is built yet; each is a row
of `signoff/pending`. This page fixes the rules that the full adder benches
must keep when they are written.

## 1. Full adder comparison

The full adder benches (paper_fa_core, paper_fa_more) compare each adder with
the kit chain of sg13g2_xor2_1, sg13g2_xor2_1 and sg13g2_mux2_1, both sides
extracted by `signoff extract`. The rules below hold on both sides of every
comparison.

| Rule | Reason |
|------|--------|
| Every input is driven from a true signal through identical sg13g2_inv_1 drivers | the drivers' load and delay are the same for every adder |
| FA_SRPL_X1 takes A, B and CI only; kit inverters inside the measured circuit make A_N, B_N and CI_N, and their area, delay and power are counted with the cell's | its complemented inputs are not free in a ripple adder |
| Average power is the current of the cell's supply plus the supplies of its input drivers | a pass network draws part of its energy through the drivers |
| Each output carries one FA_MIR_X1 input | as in a ripple chain |

The first two rows answer the third case of the second design review and the
third row its fourth case (Design review, Section 3).

## 2. Latch sizing sweep

`make srpl-latch` runs bench/fa_srpl_latch.py, which sweeps the width of the
latch NMOS of FA_SRPL_X1 (MN_L0, MN_L1) in the second row set and writes its
decks, waveforms and results.json under build/bench/latch, in a folder named
after the commit. The sweep is a sizing study, not a comparison, so each of the
six input pins has its own sg13g2_inv_1 driver and the drivers' supply is kept
apart from the cell's. The measurements are listed in the table below.

| Figure | Definition |
|--------|------------|
| Settled level | S, S_N and CO 0.1 ns before the end of each 5 ns vector, in % of VDD, against srpl_high and srpl_low |
| Delay | 50% of the last switching input pin (true or complement) to 50% of the output, the output's last crossing in the vector |
| Settling time | the same input edge to the output's last entry into the band of srpl_high or srpl_low |
| Failure | an output that does not cross 50% in the right sense, or does not settle, within its vector |
| Glitch | largest departure of an output that holds its value, in % of VDD |
| Power | mean supply current of the cell, and of the drivers, over the 56 transitions, times VDD |
