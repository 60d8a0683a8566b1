# The drawn core: csa_core

`layout/csa_core.py` draws csa_core (preamp, fbarray, replica) on IHP SG13G2 with KLayout's
Python API and the kit's PCells (library SG13_dev: nmos, pmos, cmim, rppd, ptap1, ntap1). It reads
the devices, sizes and connectivity from the schematic netlist, so a schematic change needs no
script change. The configuration of kind analog is `signoff/csa_core.toml`.

    make build/csa_core_sch.spice  # csa_core and its leaves in one netlist (the schematic LVS compares)
    make gds                       # build/gds/csa_core.gds (never committed); remakes the netlists first
    make netlist gds               # the same, spelled out: a slip in a leaf schematic reaches the layout
    make antenna                   # the kit's antenna deck, which signoff does not run
    python3 layout/dc_paths.py build/extracted/csa_core.spice   # nets with no DC path (exit 1 if any)
    python3 layout/coupling.py build/extracted/csa_core.spice  # the range logic's nets to IN, PA, SVG (exit 1 at 0.5 fF)
    make layout-png                # doc/layout.png (layout/png.py)
    signoff run signoff/csa_core.toml --only drc,lvs
    signoff extract signoff/csa_core.toml csa_core   # build/extracted/csa_core.spice

## What the script does

1. Reads `build/csa_core_sch.spice` and flattens csa_core: a child's net n of instance Xrep is
   Xrep_n, as the extraction names it. A device it cannot draw (another model, m other than 1, a
   number it cannot read, a port that reaches no device) stops it with exit code 1 and no GDS.
2. Places hand-chosen groups, each a row or rows:
   - the six 2 pF units of fbarray (F0..F3: Cf; P0, P1: Cpz) in a 3 x 3 block with F0 at its
     centre and three dummy units inside it (P0 F1 D / D F0 F2 / F3 D P1): F1..F3's mean and
     P0 + P1's mean lie on F0, so the range ratio (F0..F3 against F0) and Cpz/Cf in both ranges
     (P0 + P1 against F0, and against F0..F3) are common-centroid. A 2 x 3 block of the six has
     no unit at its centre and leaves F0 2/3 of a row from F1..F3's mean; the 3 x 3 block costs
     one row of the array (56.9 um of the core's height). The block lies in a ring of dummy units
     with both plates on VSS; every row of the array, the dummy rows too, at one vertical pitch;
     a 1 um VSS strip on Metal5 in each gap between two columns (1 um clear of either bottom
     plate), joined to the VSS track of every row's channel;
   - the 11 long FET units (six of fbarray, five of the replica), each five 2u/10u PCells in one
     strip of shared diffusion (each drain contact lies on the next source contact), in a grid of
     three columns and five rows at one column and one row pitch (an empty slot as wide as a
     unit), a substrate ring round each row:

         .   U0  .
         P0  U1  F1
         F2  F0  U2
         U3  F3  P1
         .   U4  .

     F0 at the centre; F1..F3, P0 + P1 and U0..U4 each have their mean on it, so F0 against
     P0 + P1 (the high range's cancellation), F0..F3 against P0 + P1 (the low range's) and the
     replica's units (VG's reference) against the units they set are common-centroid. Three of
     the replica's units run down the middle column as before; five units with their mean on an
     occupied centre cannot all share one column, so U2 and U3 sit beside F0 and F3. The script
     prints each group's centroid (`layout: centroid ...`);
   - the input device (75 fingers) and the replica's input device (same finger, same L) side by
     side, with dummy fingers at the ends, in a substrate ring; each dummy finger's gate, source
     and drain are joined on Metal1 to a ptap1 of its own in its pin field and reach no higher
     metal (see Ant.e below);
   - the rest in general rows, wrapped at 300 um: NMOS (substrate ring), PMOS one row a body net
     (its own n-well with an ntap1 ring on that net: VDD, and VG for the replica's follower), then
     the resistors and the other capacitors. A cap over MIM.g's 5625 um2 is split into equal
     parallel units (163 um: six of 66.5 um; 81.5 um: two of 57.6 um; 73 um: two of 51.6 um). A
     MOS wider than a row is folded into the fewest parallel pieces that each fit in one, its
     fingers shared out as evenly as whole fingers go (the preamp's sink XMS, 240 fingers and
     about 580 um, is two pieces of 120 in two rows); it stays one device in the netlist, as LVS
     sums parallel pieces. A MOS between two plates of the cap array (the six range switches
     XSA1..3, XSB1..3, and the six dummy switches XDSA1..3, XDSB1..3, whose drain and source are
     one plate) is drawn as a switch: Metal2 bars of the minimum 0.26 um, and its drain pin on
     its right, so that its drain metal and drop stay away from its source's. The source and
     drain bars of every MOS sit at a quarter and three quarters of its finger, but never closer
     than on a 1 um finger: the strips of a narrower one (0.15, 0.3 and 0.5 um here) are carried
     up on Metal1 to them. An rppd up to 100 um is straight; a longer one is bent into an even
     number of segments, with the segment l that the kit's model turns into the schematic's
     length.
3. Wires with one fixed scheme, no router: Metal1/Metal2 are local (finger straps, gate poly
   bars, taps); each terminal rises to a Metal4 pin (multi-finger source and drain bars also every
   10 um); a Metal4 drop runs from each pin down into the channel under its row; each net has one
   Metal3 track a channel; a net in more than one channel, and every port, has a Metal4 column left
   of the rows. Metal5 and TopMetal1 are the MIM plates. VDD and VSS tracks and columns are 4 um
   wide; nets on 300 um or more of MOS channel width (the preamp's main branch) 1.5 um; the rest
   0.3 um. IN, PA and SVG come last in every channel, with VSS between IN and PA and VDD between PA
   and SVG, and the columns go the same way. Each of IN, PA and SVG has a supply on both sides in
   every channel and column: where its neighbour is no supply (another net, or the channel's end),
   a 0.5 um VSS guard track or Metal4 column goes between (the guard column runs the length of
   the IN, PA and SVG columns and of VSS's tracks, joined to each VSS track by Via3). In a MOS's pin
   field, a gate that is no supply beside a source or drain on IN, PA or SVG gets a VSS Metal4 drop
   between their pins, down to the channel's VSS track (the pin field grows by 0.7 um for each).
   The cap array's plates and nodes (B1..B3, n1..n3) are guarded the same way, since an on switch
   joins each to IN or PA. The range logic's nets (xfb_r, rb, su, sub, vonb, ...) swing the whole
   supply when RANGE changes; the rule goes by nets, so it holds for any net that is no supply. The idle units' plates (B1..B3: plates of the cap
   array that are no ports) and nodes (n1..n3: nets that MOS join to two plates) are kept apart,
   since an idle unit holds its plate at one end of the feedback and its node at the other: in
   a channel the plates' tracks come first, the nodes' in the middle of the other nets; the
   plates' columns lie nearest the rows after the ports', the nodes' farthest out. Port labels
   are Metal4 texts (50/25) on the columns, but for IN and VSS (item 4).
   VDD and VSS also have TopMetal2 straps over their columns. IN's tracks and column are 1.5 um
   (item 4).
4. Straps the input device (Xpre_XM1, the first of INPUT_ROW), whose wiring a resistance
   extraction showed to degenerate it and to add noise in series with its gate (section below):
   - gate: a strap of Metal1, Metal2 and Metal3, 2 um high, under the poly bar over the device's
     whole length (Via1 and Via2 arrays; the poly bar has a contact at every finger, as before);
     its Metal2 and Metal3 run on left under the dummy finger and the ring onto IN's column
     (Via3 array), and a Metal4 pad on it under the left dummy (4.95 x 1.85 um, 40 Via3) carries
     IN's port label: the strip's charge comes in at the gate;
   - source: a Metal3 strap over the 2 um Metal2 source bar (Via2 along all of it), Metal4
     patches between the drain's drops (Via3, Via4 arrays), and a plate of Metal5, TopMetal1 and
     TopMetal2 over the device (TopVia1, TopVia2 arrays), 8.2 um high, that runs left onto the
     VSS column and is joined to it there by Via4; VSS's port label is on the column at that
     plate (the column's own 40 um stacks leave the plate's place to it);
   - IN's tracks and column are 1.5 um instead of 0.3 um: with IN's port at the gate, they are
     the way from the gate to the feedback capacitors, in series with Cf and the strip.

## Results

All from runs on 2026-12-22 on build/gds/csa_core.gds made by `make netlist gds` from this
branch's schematics, the table's first rows and the guards' section on the layout with the guards
round IN, PA and SVG; the rest, where it says so, on the layout before them (341.4 x 1202.4 um) (six cells in fbarray: Cpz = 4 pF, G = Cpz/Cf = 2 in the high range; the
range switching without charge at IN; the preamp's sink MS 2400u/2u); nothing here is simulated
unless it says so.

| check | command | result | time |
|---|---|---|---|
| GDS | `make gds` | 153 devices, 26 rows, 52 columns; 353.2 x 1256.7 um with the input device's straps (352.0 x 1246.0 um without, the same command on the commit before them) | 3.4 s |
| DRC | `signoff run signoff/csa_core.toml --only drc,lvs,faults` | 0 violations (kit deck main and maximal, latch-up included; density and antenna not run by signoff) | 15 s |
| LVS | the same run | pass (1 of 1 items) | 10 s |
| extraction | `signoff extract signoff/csa_core.toml csa_core` | 973 devices (each finger apart; the dummies too), 797 wiring capacitors, 9.33 pF in all (7.84 pF before the guards) | 6 s |
| no DC path | `python3 layout/dc_paths.py build/extracted/csa_core.spice` | "0 of 95 nets with no DC path"; 4 nets noted as held only by the extraction's 1e15 Ohm ties (below) | 0.1 s |
| antenna | `make antenna` | 0 violations of 31 rules | 9.7 s |
| layout fault | the run of the DRC row | faults pass: LVS fails on the copy with P0's top plate (SVG) open (the message was not read on this layout; on the layout before the guards: "cap_cmim: 15 in the layout, 14 in the schematic ...") | 10 s |
| logic nets to IN, PA, SVG | `python3 layout/coupling.py build/extracted/csa_core.spice` | 7 of 22 couplings to IN or PA at 0.5 fF or more (table below); exit 1 | 0.1 s |
| all but spec | `signoff run signoff/csa_core.toml --only lock,drc,lvs,pex,lef,rebuilt,goals,faults` | lock, drc, lvs, pex, faults pass; lef, rebuilt, goals N/A | 26 s |
| centroids | `make gds` (the script's `layout: centroid` lines) | table below | |
| spec (core_pm) | `signoff sim signoff/csa_core.toml coreloop --corner C --at cdet=50p` | see below | 50 s (tt, fast_hot), about 8 min (slow_cold) |

Centroids that `make gds` prints (x, y in um, the core's origin at the top left of the cap array;
a unit's position is the centre of its MIM, or of its strip of diffusion):

| group | cap array | FET units |
|---|---|---|
| F0 (the high range's Cf and Rf) | 100.150, -137.950 | 87.500, -358.340 |
| F0..F3 (the low range's) | 100.150, -137.950 | 87.500, -358.340 |
| P0 + P1 (Cpz and the compensation FETs) | 100.150, -137.950 | 87.500, -358.340 |
| U0..U4 (the replica's units) | | 87.500, -358.340 |

tests/test_layout.py (test_common_centroid) draws the six cells and the replica's units alone and
checks these lines against the known centre and against the cmim and FET PCells read back from
the GDS. On that test's netlist, a scratch copy of the script with F0 swapped with a dummy in the
cap table and with U2 in the unit table printed F0's centroids 40.7 um and 57.4 um from the
others' (one run; not kept as a case).

Area with the input device's straps (signoff's csa_core.area_um2, `signoff run signoff/csa_core.toml`,
which passed lock, pex, lvs, drc, spec (coreloop) and faults): 443,834 um2, 353.2 x 1256.7 um; the
commit before them drew 352.0 x 1246.0 um (438,560 um2) with `make gds` on the same day: IN's 1.5 um
column adds 1.2 um of width, and its wider tracks and the input row's gate strap 10.7 um of height.
The centroids printed with the straps: caps F0 101.050, -141.430 (F0..F3 101.050, -141.295), FET
units 87.500, -366.140 for every group. The rest of this paragraph is from the layout before them.
Area (signoff's csa_core.area_um2): 438,053 um2, the bounding box, 352.0 x 1244.6 um; the guards
round IN, PA, SVG and the plates and nodes (ten guard columns, guard tracks, the wider pin fields of
the guarded MOS) add 10.6 x 42.2 um to the 341.4 x 1202.4 um (410,455 um2) of the layout before
them (guards round IN, PA and SVG alone: 343.2 x 1223.9 um). The same
schematics on the layout before this one (the 2 x 4 array with P2, P3 drawn as dummies, the FET
units in rows of their own heights) drew 341.4 x 1124.2 um (383,773 um2): the 3 x 3 block adds one
row to the cap array (56.9 um) and the FET units' one row pitch (26.1 um, the busiest row's)
21.3 um. Before the folding of wide MOS, the eight-cell schematics drew 621.2 x 1109.7 um
(689,351 um2). The core is 52 um wider than its 300 um rows, which is the 52 Metal4 columns on
its left.

The row core_pm on this layout's extraction (`signoff sim signoff/csa_core.toml coreloop --corner C
--at cdet=50p`, one run each, exit 0): tt 67.89 deg
(high and low range 75.14 and 67.89; crossings 35.6 and 60.6 MHz), fast_hot 64.39 deg (71.67 and
64.39; 37.8 and 64.3 MHz); slow_cold 69.42 deg (79.80 and
69.42; 32.4 and 54.2 MHz); the limit is at least 55. On the extraction of the layout before the guards (the same command, one run each, exit 0): tt 67.96 deg (high and low range 75.03 and 67.96;
crossings 37.4 and 63.0 MHz), fast_hot 64.59 deg (71.79 and 64.59; 39.8 and 67.0 MHz), slow_cold
69.46 deg (79.00 and 69.46; 33.3 and 56.2 MHz); the limit is at least 55. On the eight-cell
schematics and their layout the bench exited 1 at slow_cold ("coreloop low: |T| = 1.24e-05 at 10
Hz: no loop gain", the schematic core as well in the high range); on these schematics and this
layout it runs at all three corners. Whether its operating point converged or was the transient
one was not read. The crossings (ss_hot, ff_cold, ff_low_hot, ss_fastpass, ff_slowpass) were not
run on this layout.

The extraction has four nets named at y = -857 (net_0_2_n857 and three more; at y = -814.8 before the guards): the bodies of
the four rppd, which Magic gives a node of their own carrying their area capacitance (23 to 66 fF
to VSS) apart from the resistors' ends; signoff ties each to ground by 1e15 Ohm (Rfloat0..3).
layout/dc_paths.py notes them and does not fail them; the layout cannot change them.

Net names in build/extracted/csa_core.spice: the ports keep theirs (IN, PA, SVG, VREF, VDD, ...);
inner nets are lower case: VG is `vg`, vbnc is `vbnc`, Xrep's B is `xrep_b`, Xpre's X is `xpre_x`,
Xfb's vgl is `xfb_vgl`. ngspice ignores case, so v(xdut.xcore.vg) works. Nets that the match cannot
tell apart get names from their place (net_22_51_n383_86): fbarray's B1..B3 and the inner nodes
of the FET units (Xfb_mf1_1, ..., Xrep_u4_4); a probe must not rely on those.

### The extracted core in the channel (func bench)

Not rerun on this layout: the tables and notes of this section and of the first table of the next
are from the layout before the range switching without charge at IN (129 devices, 612.3 x 999.6
um), and hold for that layout only.

A scratch copy of benches/ and spice/ with spice/csa_core.spice replaced by an `.include` of the
extracted core, run by `tools/run-deck benches/func.sp CORNER cdet=50p` (build/runs/func-*), next
to the same bench on the schematic core; one run each, no mismatch. 20 pF was not run on this
layout.

| corner, cdet | core | peak, high range (50 fC) | peak, low range (200 fC) | 4 x high / low |
|---|---|---|---|---|
| tt, 50 pF | schematic | 150.33 mV | 153.70 mV | 3.912 |
| tt, 50 pF | extracted | 149.29 mV | 153.21 mV | 3.898 (-0.38 %) |
| slow_cold, 50 pF | schematic | 137.49 mV | 140.97 mV | 3.901 |
| slow_cold, 50 pF | extracted | 136.75 mV | 140.45 mV | 3.895 (-0.16 %) |
| fast_hot, 50 pF | schematic | 165.16 mV | 168.88 mV | 3.912 |
| fast_hot, 50 pF | extracted | 163.88 mV | 168.33 mV | 3.894 (-0.45 %) |

These are single runs of the func bench, not the range_ratio row (mean - 3 sigma of the mm
bench). At slow_cold the channel's operating point fails gmin and source stepping on the schematic
core as on the extracted one, and the transient operating point is taken (IN 0.5035 V in both).

The operating point alone (the func bench's harness with `op`, build/runs/op-*), 50 pF: IN on the
extracted core is within 0.25 mV of the schematic core's at tt, slow_cold, fast_hot and the five
crossings (ss_hot, ff_cold, ff_low_hot, ss_fastpass, ff_slowpass); it converges by gmin stepping
where the schematic core's does, and by the transient operating point at slow_cold (both cores)
and ss_fastpass (the schematic core there by source stepping). With the dummy caps' plates on nothing (the earlier layout, extracted again and run
at tt, 50 pF, build/runs/op-orig-tt) the matrix was singular at the dummies' nets, gmin and source
stepping failed and the transient operating point was taken.

### The range logic beside IN, PA and SVG

When RANGE changes, the feedback array's logic nets swing the whole supply, and every fF from one of
them to IN puts about 1.2 fC on IN. On the layout before the guards, the rangestep bench on the
extracted core moved OUT by -44 to -53 mV at a RANGE edge (limit 15 mV; -5 mV on the schematic;
these two figures were not rerun here).
Wiring capacitance from `python3 layout/coupling.py build/extracted/csa_core.spice` (the sum of the
C elements between the two nets; `signoff extract signoff/csa_core.toml csa_core`), in fF, on
three layouts: before the guards (A), with guards round IN, PA and SVG only (B), and this one,
with guards round the plates and nodes as well (C); the units' gate line xfb_vgl is no logic net
and is listed apart:

| net | IN A | IN B | IN C | PA A | PA B | PA C | SVG A | SVG B | SVG C |
|---|---|---|---|---|---|---|---|---|---|
| xfb_a1n | 0.23 | 0.23 | 0.31 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |
| xfb_o1n | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |
| xfb_r | 4.84 | 1.28 | 1.51 | 4.99 | 1.43 | 1.46 | 0.00 | 0.00 | 0.00 |
| xfb_rb | 4.71 | 0.87 | 0.92 | 0.29 | 0.27 | 0.27 | 0.00 | 0.00 | 0.00 |
| xfb_rbb | 0.31 | 0.28 | 0.29 | 0.15 | 0.15 | 0.15 | 0.00 | 0.00 | 0.00 |
| xfb_rd | 0.26 | 0.23 | 0.23 | 0.15 | 0.15 | 0.15 | 0.00 | 0.00 | 0.00 |
| xfb_rdb | 0.26 | 0.23 | 0.23 | 0.15 | 0.15 | 0.15 | 0.00 | 0.00 | 0.00 |
| xfb_su | 6.55 | 0.86 | 0.82 | 0.31 | 0.28 | 0.26 | 0.00 | 0.00 | 0.00 |
| xfb_sub | 1.44 | 0.56 | 0.61 | 6.82 | 0.83 | 0.77 | 0.00 | 0.00 | 0.00 |
| xfb_von | 0.29 | 0.23 | 0.23 | 0.49 | 0.49 | 0.62 | 0.00 | 0.00 | 0.00 |
| xfb_vonb | 12.26 | 0.23 | 0.23 | 0.22 | 0.17 | 0.17 | 0.00 | 0.00 | 0.00 |
| sum of the logic nets | 31.15 | 4.97 | 5.38 | 13.57 | 3.92 | 4.15 | 0.00 | 0.00 | 0.00 |
| xfb_vgl (units' gate line) | 0.36 | 0.30 | 0.30 | 2.09 | 2.09 | 2.34 | 0.36 | 0.12 | 0.12 |

An on switch joins each plate B1..B3 and node n1..n3 to IN or PA, so the logic nets' capacitance to
them acts on IN or PA as well: summed over the logic nets and the six nets (found by their place
names; in B, the pairs over 0.3 fF), about 46 fF in B (xfb_rd to one node 14.2 fF, xfb_rdb to
another 9.2 fF, xfb_su 5.9 fF: tracks side by side; A was not read), 7.9 fF in C (no pair over
0.8 fF). C costs up to 0.23 fF more from xfb_r and xfb_von to IN and PA (more crossings) and 4 %
of area.

The A columns were read with a scratch script (the same sums) on the extraction of the layout
before the guards (commit eafd160), B on commit ac52ae7. Of the aim, every logic net under 0.5 fF
to IN and to PA, seven couplings are still over on this layout: xfb_r to IN 1.51 and to PA 1.46,
xfb_rb to IN 0.92, xfb_su to IN 0.82, xfb_sub to IN 0.61 and to PA 0.77, xfb_von to PA 0.62 fF
(tests/test_layout.py test_coupling_core, a listed miss).
These are the gates of the range switches (XSA: r, source PA; XSB: rb, source IN; XSU: su, source
IN; XSV: sub, source PA), all in one channel (nmos_VSS0) with IN's 12 drops and PA's 6: what is left
was not taken apart; it is thought to be the switch PCells' own Metal1 strips beside their gate poly
and the crossings of the IN and PA drops (Metal4) over the logic tracks (Metal3), which no guard on
one metal level shields. Not tried: a channel of their own for IN and PA in the switch row, or the
logic tracks under a VSS plate.

The rangestep bench on the extraction (`make extract`, then `signoff sim signoff/groupstrip.toml
rangestep --corner C --at cdet=X`, one run each, no mismatch; the other leaves schematics; the limit
of both rows is -15 to 15 mV; on A a RANGE edge read -44 to -53 mV, a figure not rerun here):

| corner, cdet | layout B: jump_rise_mv | B: jump_fall_mv | layout C (this one): jump_rise_mv | C: jump_fall_mv |
|---|---|---|---|---|
| tt, 50 pF | -10.585 | -6.286 | -1.503 | -4.342 |
| tt, 20 pF | -10.56 | -10.927 | -1.489 | -4.891 |
| fast_hot, 50 pF | -11.76 | -5.212 | 5.588 | -4.991 |
| slow_cold, 50 pF | -8.547 | -3.31 | -1.067 | -5.9 |

The settle rows (rangestep_settle_rise, _fall) were met in all eight runs. Not run on the extraction
of C: fast_hot and slow_cold at 20 pF, mismatch samples, and the crossings (ss_hot, ff_cold,
ff_low_hot, ss_fastpass, ff_slowpass).

### The range switches' drain-source coupling (finding R16)

Read on the layout before the guards round IN, PA and SVG; not tabulated again on this one, where
IN's coupling to the three idle plates (place-named nets of one row, told from the nodes by their
coupling to IN) fell from 18.26, 9.95, 13.92 fF to 3.95, 4.29, 3.73 fF, and PA's is 4.85, 4.57,
4.73 fF (5.06, 4.74, 4.98 before); the nodes to IN 0.72, 1.03, 1.12 fF, to PA 1.08, 0.95, 0.97 fF.
The range_ratio estimate below was not redone.

On this layout: in the high range an idle unit holds its plate Bk at IN (XSBk on) and its node nk
at PA (SVk on); in the low range Bk is at PA (XSAk) and nk at IN (SUk). So B to PA, n to IN and B to
n add to the high range's 2 pF, and B to IN, n to PA and B to n to the low range's 8 pF. Wiring
capacitance of build/extracted/csa_core.spice (`signoff extract signoff/csa_core.toml csa_core`),
summed over the Cw elements between the nets by a scratch script (not in the project); B1..B3 and
n1..n3 found in the extraction by their devices (the cmim from IN, the SU switch), since the match
names them by place:

The first two columns are from the eight-cell schematics; the last two from these (six cells),
on the layout before this one (the 2 x 4 array, P2 and P3 drawn as dummies) and on this one. The
three values of a row are the three B (or n) nets in the order of their place names, not B1..B3.

| | eight cells: plates and nodes side by side (folded layout, tracks by name) | eight cells: kept apart | six cells: 2 x 4 array | six cells: 3 x 3 block (this layout) |
|---|---|---|---|---|
| B to PA, each | 5.07, 4.74, 5.17 fF | 5.02, 4.73, 5.17 fF | 4.84, 4.68, 5.17 fF | 5.06, 4.74, 4.98 fF |
| n to IN, each | 1.01, 0.79, 0.96 fF | 1.09, 0.84, 1.06 fF | 0.84, 1.09, 1.06 fF | 0.84, 1.09, 1.12 fF |
| B to n, all nine pairs | 22.49 fF (22.23 of it one B beside one n: adjacent Metal4 columns over about 130 um) | 0.30 fF | 0.30 fF | 0.30 fF |
| sum in the high range (B to PA, n to IN, B to n) | 40.24 fF (2.01 % of Cf) | 18.21 fF (0.91 %) | 17.98 fF (0.90 %) | 18.12 fF (0.91 %) |
| B to IN, summed (low range) | 39.26 fF | 39.04 fF | 39.04 fF | 42.13 fF |
| n to PA, summed (low range) | | | 2.96 fF | 3.32 fF |
| IN to PA directly | 5.27 fF | 5.28 fF | 4.95 fF | 5.52 fF |
| PA to SVG | | | 7.25 fF | 7.30 fF |
| IN to SVG | | | 2.95 fF | 1.56 fF |

No simulation has been run on this layout's extraction but the core_pm bench above; the effect on
range_ratio is estimated only, as 4 x high / low going with (8 pF + low-range sum) / (2 pF +
high-range sum): on this layout, 23.6 fF on 2 pF (B to PA, n to IN, B to n, IN to PA) and 51.3 fF
(B to IN, n to PA, B to n, IN to PA) on 8 pF take 0.53 % off it (0.55 % on the 2 x 4 array with
the same schematics), where the side-by-side layout's 45.5 and 69.8 fF took 1.4 %.

The earlier layout, before the range switching without charge at IN:

In the high range the three idle units hold B1..B3 at IN (XSB on), so each idle XSA's capacitance
from B to PA adds to the 2 pF Cf; in the low range B is at PA, and the B to IN capacitance (XSB's
and the B tracks' beside IN) adds to the 8 pF. Wiring capacitance from `signoff extract`
(build/extracted/csa_core.spice), summed over the Cw elements between the two nets:

| | before | after |
|---|---|---|
| one XSA drawn and extracted alone (scratch netlist of XSA1 only, the switch drawing forced) | 5.02 fF | 4.40 fF |
| B1, B2, B3 to PA in the core | 7.15, 6.33, 6.14 fF | 5.27, 5.12, 4.83 fF |
| sum, IN to PA in the high range through the idle switches | 19.62 fF (0.98 % of Cf) | 15.22 fF (0.76 %) |
| B1..B3 to IN, summed (adds to the low range's 8 pF) | 52.78 fF | 51.18 fF |
| IN to PA directly | 5.06 fF | 4.95 fF |

Before: the layout with the dummy caps on VSS and the switches drawn as every MOS (2 um bars,
all pins in the left pin field). Of the 4.40 fF of a switch alone, about 4.1 fF is the PCell's own
five 10 um Metal1 strips side by side (4.11 fF with the strips joined only by Metal1 combs at their
ends, a scratch drawing); the switch style takes 0.62 fF of the rest, the Metal5 VSS strips in the
cap array 2.65 fF of the core's sum (a B unit's bottom plate beside F0's or a P unit's, on PA).
The rest of the core's excess over a switch alone (0.4 to 0.9 fF a B net) was not taken apart;
each B track crosses the 1.5 um PA column in its three channels.
func at tt, 50 pF: 4 x high / low 3.890 before, 3.898 after (schematic core 3.912).

## Design failures (cause and fix)

- The input device's wiring (resistance extraction, doc/design-notes.md 10.7): 158 Ohm from IN's
  port to its gates (one via stack and a 0.3 um column 360 um long) and 4.9 Ohm from its sources
  to VSS's port (one Via2 and Via3 a drop, a drop every 10 um; the label at the column's far end)
  raised the ENC at 20 pF from 1053 to 1489 e at tt. Fix: the straps and port labels of item 4
  above (0.93 and 0.21 Ohm), and IN at 1.5 um (the first strapped drawing, IN still 0.3 um, cut the
  low range's margin to 55.2 deg on the RC netlist).

- A RANGE edge moved OUT by -44 to -53 mV on the extracted core (limit 15 mV, -5 mV on the
  schematic): the logic nets of the feedback array lay beside IN, PA and the array's plates and
  nodes, 31 fF to IN in all (xfb_vonb's track was the last before IN's in a channel, 12.3 fF; each switch's gate drop ran
  0.4 um from its IN or PA source drop). Fix: a VSS guard track or column wherever IN, PA or SVG
  (or a plate or node) has a neighbour that is no supply, and a VSS drop between such a gate's pin
  and theirs (31 -> 5.4 fF to IN; the aim of 0.5 fF a net is not met, above; rangestep above).

- M1.b at the tap rings' corners: the ptap1/ntap1 strips' own Metal1 stops short of their ends,
  leaving notches where two strips meet. Fix: one Metal1 loop over the ring.
- TM1.b and open top plates on the larger cmims: the PCell's TopMetal1 plate is inset by 0.47 to
  0.54 um on those sizes (0.04 um outside the MIM on the 36.46 um unit), so the tab stopped short.
  Fix: the tab runs into the middle of the plate.
- V1.c1 on 1 um fingers: a 0.26 um Metal1 pad left Via1 no 0.05 um end cap. Fix: pads at least
  0.29 um.
- MIM.g: the 163 um caps (26,569 um2) and the 81.5 um cap are over the 5625 um2 a MIM may have.
  Fix: equal parallel units, which LVS merges by area.
- Ant.e (`make antenna`): with the dummy caps' plates on VSS, their Metal5 put 16,000 times the
  gate area on the input row's dummy fingers (gates on VSS). First fix: each dummy's plates
  shorted to each other only.
- Floating dummy caps (that first fix): each dummy cmim was a net with only capacitors on it (16
  nets), and the channel's operating point on the extracted core was singular at DC (gmin and
  source stepping failed; the transient fallback decides the state). Fix: both plates of every
  dummy on VSS, and the input row's dummy fingers off the VSS metal: each finger's gate, source
  and drain on a Metal1 island with a ptap1 of its own, so the gate has its diode at the first
  metal and no gate is left on VSS's metal. The kit's deck counts a net's whole metal against the
  gates on it, wherever the diode is: the same island joined to VSS's metal as well (a scratch
  drawing through the kit's antenna deck) fails Ant.e at the same three fingers.
  layout/dc_paths.py and tests/test_layout.py now fail any net with no DC path.
- PA to SVG was 84 fF, the B1..B3 to SVG 18 fF each, with the tracks in name order: IN, PA and
  SVG are now kept apart by the VSS and VDD tracks (84 -> 14 fF).
- LVS "the ports VDD and VSS are shorted; the ports IN and PA are shorted", with the range
  switching's new devices: the source and drain bars (0.26 um on Metal2) sat at a quarter and
  three quarters of the finger, 0.07 and 0.21 um on a 0.15 um finger (XMGD, XMDN), 0.075 and
  0.225 um on the 0.3 um XMDP, 0.125 and 0.375 um on the 0.5 um XSU, XSV: every one of these
  had its source bar on its drain bar (XSU1 and XSV1 joined IN to PA through n1; XMDP and XMDN
  joined VDD to VSS through rdb). The same bars left M2.b spaces of under 0.21 um, and the Metal1
  pads on the 0.16 x 0.26 um strips of the 0.15 and 0.3 um fingers were under M1.d's 0.09 um2.
  Fix: bars never closer than on a 1 um finger, the strips carried up to them on Metal1 from
  their foot (0.094 um2 at the least). The dummy switches (drain and source one net) were not a
  cause: drawn as switches they pass DRC and LVS, and are matched as devices, not dropped.
- The core 621 um wide on 300 um rows: the sink XMS (240 fingers) was one PCell in a row of its
  own. Fix: a MOS wider than a row is folded into parallel pieces (340.7 um).
- B to n 22.5 fF (1.1 % of the high range's Cf), with the tracks and columns in name order: the
  column of B3 beside n1's. Fix: plates and nodes kept apart (0.3 fF).
- The array after Cpz was halved (six cells): the 2 x 4 block drew P2 and P3 as dummies, so Cpz
  (P0, P1 in the top row) sat half a row above Cf's F0..F3, and the FET table drew P0 and P1 both
  in the upper rows. Fix: the 3 x 3 block and the 3 x 5 grid of this layout (centroids above).
- The FET table's empty slots were skipped, not kept: the last row [None, U4, None] drew U4 at the
  row's left end, off the replica's middle column, and the rows' own heights put the rows at
  unequal pitch. Fix: an empty slot is drawn as a place as wide as a unit (Slot), and the unit rows
  share one pitch, so the printed y centroids are those of a true grid.
- The planted fault named the pole-zero unit Xfb_XCP2, which the six-cell array no longer has: it
  left every plate connected, and LVS would have matched the faulty copy. Fix: it opens P0's top
  plate (Xfb_XCP0), and faults catches it (table above).

## The input device's straps (resistance extraction)

Runs on 2026-12-22. The RC netlist is tools/rc_compare.py's (Magic, parasitics = "rc", the scratch
copy of signoff/csa_core.toml; `signoff extract -j 1 ... csa_core`, 72 s, LVS matched). Its wire
resistors were solved alone by nodal analysis (a scratch script, not kept), and the IN figure
checked by an ngspice operating point of the same resistors with 1 mA into the gate node (157.9
and 0.925 Ohm, as solved). The gate node is the one node that holds the 75 gates (Magic gives the
poly no resistance; each finger's contact is in the netlist, 15 Ohm each, 75 in parallel). The
source figure shares the current equally over the device's 38 source nodes and reads their mean
voltage against the VSS port.

| figure | before (the commit before the straps) | after |
|---|---|---|
| IN port to the gate node | 157.9 Ohm | 0.925 Ohm |
| source to the VSS port (mean of 38 nodes; least / most) | 4.93 Ohm (4.87 / 4.97); 21.5 mV at 4.37 mA | 0.212 Ohm (0.190 / 0.229); 0.9 mV |
| gate node to the four cmim plates on IN | 170 to 217 Ohm | 42 to 51 Ohm |
| IN port to the same plates | 59 to 89 Ohm | 41 to 51 Ohm |
| IN's wiring capacitance (C-only extraction, all Cw on IN) | 353.6 fF (316.0 to VSS, 4.5 to PA, 7.8 to xpre_x) | 409.2 fF (362.6, 6.2, 9.6) |
| logic nets to IN, summed (layout/coupling.py) | 5.38 fF (xfb_r 1.51) | 5.90 fF (xfb_r 1.58); still 7 of 22 at 0.5 fF or more |
| all wiring capacitance | 9,333 fF | 9,436 fF |
| wire resistors in the RC netlist | 10,990 | 11,428 |
| bounding box | 352.0 x 1246.0 um (438,560 um2) | 353.2 x 1256.7 um (443,834 um2, +1.2 %) |

Part of each drop is where the port labels are: before, IN's label was at its column's top, in the
cap array, 360 um of 0.3 um Metal4 from the input row, and VSS's at its column's top, where no
current flows; now both are at the input device. The labels are where the channel's wiring joins
the core, so this is a choice of the core's pins, and the level above must join IN and VSS there.

An intermediate drawing with IN's tracks and column still 0.3 um had the same two resistances
(0.925 and 0.208 Ohm) but 118 to 165 Ohm from the gate to the plates, and the preamp loop on its
RC netlist (tools/rc_loop.py, tt, 50 pF) read 55.2 deg in the low range (limit 55; 68.2 on the
C-only core): the wiring in series with Cf and the strip makes a pole at 1 / (2 pi R Cf Cdet /
(Cf + Cdet)), about 190 MHz for the low range's 8 pF at 120 Ohm. IN at 1.5 um gives 59.5 deg at
tt, but 52.66 deg at fast_hot, under the limit (64.47 on the C-only core; doc/design-notes.md 10.7
has the simulated figures): not mended here. Not done: the caps' own pins (one TopVia1,
Via4 and Via3 each, about 20 Ohm) and a gate bar at the fingers' other end (the poly has no
resistance in Magic's extraction, so no figure here would see it).

DRC, LVS (`signoff run signoff/csa_core.toml --only drc,lvs`): pass; `make antenna`: 0 violations of
31 rules; `python3 -m pytest -q tests/test_layout.py`: 37 passed (test_input_strap among them), 1 expected failure (the 0.5 fF
aim of the logic nets); the script's via arrays now place their cuts at whole pitches from one
snapped corner (cuts snapped one by one came 0.005 um too close in the source plate's TopVia1 and
TopVia2 arrays: TV1.b, TV2.b).

## Not checked, or estimated

- Wire resistance: the configuration extracts capacitance only (parasitics = "c"). Estimates
  from the kit's typical sheet resistances (Magic's extraction deck: Metal2-5 88, TopMetal2 11
  mOhm/sq): the VDD and VSS columns (4 um, 890 um) would be 19 Ohm end to end on Metal4 alone, so
  a TopMetal2 strap of the same width runs over each, joined every 40 um (2.4 Ohm); a 4 um Metal3
  track 300 um long is 6.6 Ohm; the 0.3 um columns of the 10 uA bias lines 50 to 200 Ohm. No
  simulation here sees these. The channel's power grid is left to the channel's layout. These
  figures are from the layout before the range switching (890 um columns); this one's columns
  run up to about 1130 um and were not estimated again. The input device's gate and source
  wiring is figured from a resistance extraction (section above); nothing else is.
- The folded sink XMS: its two 120-finger pieces lie in two general rows, one under the other;
  no mismatch or gradient between them, or against the devices that set its current, was
  estimated. The wiring of its drain S grew by 15 fF with the folding (529 -> 544 fF in all).
- The switches that join a node n1..n3 to IN or PA (XSU1..3, XSV1..3) are drawn as every MOS,
  not in the switch style (n is no plate of the cap array); their n to IN and n to PA are 0.8 to
  1.1 fF each (table above).
- Gradients beyond the linear: the centroids coincide, but the groups' spreads do not (in units of
  the pitch from F0, F0..F3 have mean squares 0.5 in x and in y, P0 + P1 1 and 1, in both the cap
  block and the FET grid), so a quadratic gradient is not cancelled. No gradient or mismatch figure
  was simulated on this layout; the cmim's random mismatch is 0.03 % a unit (fbarray's note).
- Density (signoff runs it only on a finished tile) and the antenna rules inside signoff; the
  kit's antenna deck is run by `make antenna` instead.
- The layout of a schematic change is made by the same script: the groups take the devices that
  their tables name, and say which are missing (`layout: note: ...`); anything else goes into a
  general row.
