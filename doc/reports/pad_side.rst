.. ============================================================================
.. pad_side.rst  --  poly pads beside a narrow diffusion, probe
.. ============================================================================

Poly pads beside a narrow diffusion
===================================

A gate whose device is narrower than its strip can put its poly-contact pad
in the free part of the strip instead of in channel row 2 or 4, as
sg13g2_a21o_1 does below its last NMOS. On plafa's row set this works for a
PMOS only, with the pad between the diffusion and the VDD rail. The figures
below come from a probe script that worked them out from the rule JSON and
the template (not kept in the repository), the unit tests of ``stack.rs`` and
``draw.rs``, and ``plafa build`` runs of XOR2_TG_X1 on branch
``probe-padside``. Effort is CP-SAT deterministic time on one worker, in
units.

1. Where a pad fits
-------------------

A pad is 0.30 um square (Cnt.a with Cnt.d on every side), and its centre must
stand 0.22 um from any diffusion, because Cnt.e from the cut and Gat.d from
the poly both give that figure. Its Metal1 keeps M1.b from the rails. The
table below gives each place for the 0.42 um NMOS and the 0.84 um PMOS of
XOR2_TG_X1 on the rows of the first row set (0.63, 0.97, 1.31, 1.65, 1.99,
2.33, 2.67 and 3.15 um).

.. list-table::
   :header-rows: 1

   * - Place
     - Contact centre (um)
     - Metal1 row
     - Widest device (um)
     - Rules that bind
   * - NMOS 0.42, channel side
     - 1.12 or above
     - none: overlaps row 1, 0.03 from row 2
     - 0.27 for a cut on row 1
     - Cnt.e, Gat.d, M1.b
   * - NMOS, rail side
     - 0.48
     - joins row 0
     - 0.39, so 0.42 does not fit
     - M1.b to VSS, Cnt.e, Gat.d, and Cnt.e to the row-2 pads above
   * - PMOS 0.84, channel side
     - 2.24 or below
     - none: overlaps row 5, 0.09 from row 4
     - 0.75 for a cut on row 5
     - Cnt.e, Gat.d, M1.b
   * - PMOS, rail side
     - 3.30
     - joins row 7
     - 0.87, so 0.84 fits
     - M1.b to VDD, Cnt.e, Gat.d, and Cnt.e to the row-4 pads below

A PMOS under a rail-side pad is drawn from 2.24 to 3.08 um, so its contacts
fit on row 6 only and a VDD terminal cannot reach row 7. The pad clears the
VDD tie by 0.18 um of poly and 0.25 um from the cut.

The pitch to a neighbour follows from the same rules. A centred pad beside a
neighbour's gate line still needs 0.395 um (Gat.b), because every PMOS gate
line reaches the pad's height. Two rail-side pads side by side need
0.48 um (Gat.b). A rail-side PMOS that shares diffusion with a PMOS at the
rail line needs 0.515 um, because the other diffusion stops 0.22 um short of
the pad's gate and must still extend Act.c beyond its own gate. The unit
tests draw both cases and find them clean at these pitches and broken 5 nm
closer (Act.c and Gat.b). A kit DRC run on a copy of the built XOR2_TG_X1
with one rail-side pad and its cut moved 10 nm toward the diffusion reports
Cnt.e and Gat.d.

2. Change
---------

The description key ``rail_pads`` turns the place on. With it, every PMOS no
wider than 0.87 um and with no terminal on a supply takes its pad at the rail,
over a diffusion lowered to 3.08 um. The table below lists the changes.

.. list-table::
   :header-rows: 1

   * - File
     - Change
   * - ``stack.rs``
     - rail-side pad centre, lowered diffusion top and widest device from the
       rules; ``diffusion_y``, ``contact_rows_in``; gap ``RailPadStep``
   * - ``place.rs``
     - a rail-pad column has no channel pad; two rail pads keep
       ``PadSameRow``; a shared joint between a rail-pad PMOS and another
       keeps ``RailPadStep``; a step is any change of diffusion span
   * - ``route.rs``
     - a rail-pad gate terminal sits on row 7; contact rows from the
       diffusion span; rail-pad columns leave ``Grid::narrow``
   * - ``draw.rs``
     - diffusion at its span, stopping clear of a rail-side pad; the pad and
       its cut at 3.30 um with Metal1 joined to row 7
   * - ``build.rs``
     - the ``rail_pads`` key

Cells without the key give the same models and layouts as before, which a
build of CGEN_X1 with both binaries confirms byte for byte.

3. XOR2_TG_X1
-------------

Both runs below build XOR2_TG_X1 from a copy of its description without
``min_sites``, with the limits of a copy of ``solver/limits.toml`` raised to
place 2, arrange 5, route 30, repair 60, relax 100, whole 150 and a cap of 900
units. They differ only in ``rail_pads``. Both placements are proved at 8
sites, the kit's width, in the same column order (MP_AI/MN_AI, -/MN_BI,
MP_T1/MN_T0, MP_T0/MN_T1, MP_BI/-, MP_O/MN_O), and with the key MP_T0 and
MP_T1, the gate pair's PMOS on A and an, take their pads at the rail. The
table below gives the results.

.. list-table::
   :header-rows: 1

   * - Run
     - Result
     - Router
     - Efforts (units)
     - Access tracks (A, B, X)
   * - without the key
     - no routing: the windowed model, three of six repairs and the whole
       grid ran to their limits, and the whole grid fails the build
     - 4 nodes congested at best
     - place 0.077, arrange 0.433, routing 433 in all
     - none
   * - ``rail_pads = true``
     - 8 sites, 14.515 um2, plafa's checker clean, kit DRC clean
       (``run_drc.py --no_density``), OpenROAD pin access clean
     - legal with seed 1 in 238 iterations, hint breaks no row
     - place 0.0892, arrange 0.684, route 1.03, 1.81 in all
     - 2, 3, 2

The routing uses 7 of its 8 horizontal Metal2 pitches and every one of the 7
Metal2 tracks.

4. Open points
--------------

The NMOS gains nothing on this row set, so the inverter NMOS of XOR2_TG_X1
keep their channel pads. A PMOS with a VDD terminal would need its strap from
row 6 past the pad, and is left out. The placement model's crossing bound
still counts six free rows at a rail-pad column, and the exhaustive search of
``make study`` knows nothing of the key. A pad drawn flush with one side of
its gate line would allow 0.31 um to that side and 0.48 um to the other; it
was not tried. In these probe runs the cell was not extracted, characterised
or run through LVS; the library build that followed does all of that, and the
generation report and signoff's report of that run give the figures.
