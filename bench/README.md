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
