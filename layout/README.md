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
    make layout-png                # doc/layout.png (layout/png.py)
    signoff run signoff/csa_core.toml --only drc,lvs
    signoff extract signoff/csa_core.toml csa_core   # build/extracted/csa_core.spice

## What the script does

1. Reads `build/csa_core_sch.spice` and flattens csa_core: a child's net n of instance Xrep is
   Xrep_n, as the extraction names it. A device it cannot draw (another model, m other than 1, a
   number it cannot read, a port that reaches no device) stops it with exit code 1 and no GDS.
2. Places hand-chosen groups, each a row or rows:
   - the eight 2 pF units of fbarray, common-centroid in 2 x 4 (P0 F0 F1 P1 / P2 F3 F2 P3: the
     F and the P units both centred in the middle), in a ring of dummy units with both plates
     on VSS; every row of the array, the dummy rows too, at one vertical pitch; a 1 um VSS strip
     on Metal5 in each gap between two columns (1 um clear of either bottom plate), joined to
     the VSS track of every row's channel;
   - the 13 long FET units (eight of fbarray, five of the replica), each five 2u/10u PCells in one
     strip of shared diffusion (each drain contact lies on the next source contact), in five rows:
     F and P units interleaved common-centroid in the outer columns, the replica's units down the
     middle; a substrate ring round each row;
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
   and SVG, and the columns go the same way. The idle units' plates (B1..B3: plates of the cap
   array that are no ports) and nodes (n1..n3: nets that MOS join to two plates) are kept apart,
   since an idle unit holds its plate at one end of the feedback and its node at the other: in
   a channel the plates' tracks come first, the nodes' in the middle of the other nets; the
   plates' columns lie nearest the rows after the ports', the nodes' farthest out. Port labels
   are Metal4 texts (50/25) on the columns.
   VDD and VSS also have TopMetal2 straps over their columns.

## Results

All from runs on 2026-12-21 on build/gds/csa_core.gds made by `make gds` from this branch's
schematics (the range switching without charge at IN, with its dummy switches and delay; the
preamp's sink MS 2400u/2u, MCN 1200u/0.5u, MBN); nothing here is simulated unless it says so.

| check | command | result | time |
|---|---|---|---|
| GDS | `make gds` | 165 devices, 25 rows, 41 columns; 340.7 x 1134.5 um | 3.4 s |
| DRC | `signoff run signoff/csa_core.toml --only drc` | 0 violations (kit deck main and maximal, latch-up included; density and antenna not run by signoff) | 12 s |
| LVS | `signoff run signoff/csa_core.toml --only lvs` | "165 devices and 10 ports match" | 7 s |
| extraction | `signoff extract signoff/csa_core.toml csa_core` | 952 devices (each finger apart; the dummies too), 837 wiring capacitors, 7.88 pF in all | 5.5 s |
| no DC path | `python3 layout/dc_paths.py build/extracted/csa_core.spice` | "0 of 103 nets with no DC path"; 4 nets noted as held only by the extraction's 1e15 Ohm ties (below) | 0.1 s |
| antenna | `make antenna` | 0 violations of 31 rules | 8.5 s |
| layout fault | `signoff run signoff/csa_core.toml --only faults` | caught by LVS: "cap_cmim: 15 in the layout, 14 in the schematic ...; unmatched nets of the layout: net@(41.26,-152.18)c1 (1 cap_cmim top plate)" | 9 s |
| all but spec | `signoff run signoff/csa_core.toml --only lock,drc,lvs,pex,lef,rebuilt,goals,faults` | lock, drc, lvs, pex, faults pass; lef, rebuilt, goals N/A | 21 s |
| spec (core_pm) | `signoff sim signoff/csa_core.toml coreloop --corner C --at cdet=50p` | see below | 2 min a corner |

Area (signoff's csa_core.area_um2): 386,475 um2, the bounding box, 340.7 x 1134.5 um. Before
the folding of wide MOS, the same schematics drew 621.2 x 1109.7 um (689,351 um2): XMS was one
PCell about 580 um long in a general row of its own (the layout before these schematics, with the
sink at 612.3 x 999.6 um, was 612,014 um2). The core is now 40 um wider than its 300 um rows,
which is the 41 Metal4 columns on its left.

The row core_pm (`signoff sim signoff/csa_core.toml coreloop --corner C --at cdet=50p`, on this
layout's extraction, one run each): tt 73.9 deg (high and low range 73.9 and 88.9), fast_hot 70.8
deg (70.8 and 85.7); the limit is at least 55. At slow_cold the bench exits 1: "coreloop low: |T| =
1.24e-05 at 10 Hz: no loop gain"; the same bench on the schematic core (`--schematic`) exits 1 the
same way in the high range (|T| = 2.5e-05). Both runs' operating points fail gmin and source
stepping and take the transient operating point, which leaves the core in a state with no loop
gain in one range; the layout does not cause it. core_pm at slow_cold is not met.

The extraction has four nets named at y = -746.88 (net_0_2_n746_88 and three more): the bodies of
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

### The range switches' drain-source coupling (finding R16)

On this layout: in the high range an idle unit holds its plate Bk at IN (XSBk on) and its node nk
at PA (SVk on); in the low range Bk is at PA (XSAk) and nk at IN (SUk). So B to PA, n to IN and B to
n add to the high range's 2 pF, and B to IN, n to PA and B to n to the low range's 8 pF. Wiring
capacitance of build/extracted/csa_core.spice (`signoff extract signoff/csa_core.toml csa_core`),
summed over the Cw elements between the nets by a scratch script (not in the project); B1..B3 and
n1..n3 found in the extraction by their devices (the cmim from IN, the SU switch), since the match
names them by place:

| | plates and nodes side by side (folded layout, tracks by name) | kept apart (this layout) |
|---|---|---|
| B to PA, each | 5.07, 4.74, 5.17 fF | 5.02, 4.73, 5.17 fF |
| n to IN, each | 1.01, 0.79, 0.96 fF | 1.09, 0.84, 1.06 fF |
| B to n, all nine pairs | 22.49 fF (22.23 of it one B beside one n: adjacent Metal4 columns over about 130 um) | 0.30 fF |
| sum in the high range (B to PA, n to IN, B to n) | 40.24 fF (2.01 % of Cf) | 18.21 fF (0.91 %) |
| B to IN, summed (low range) | 39.26 fF | 39.04 fF |
| IN to PA directly | 5.27 fF | 5.28 fF |

No simulation has been run on this layout's extraction but the core_pm bench above; the effect on
range_ratio is estimated only, as 4 x high / low going with (8 pF + low-range sum) / (2 pF +
high-range sum): with IN to PA directly, 23.5 fF on 2 pF and 47.6 fF (B to IN, n to PA, B to n, IN
to PA) on 8 pF take about 0.6 % off it, where the side-by-side layout's 45.5 and 69.8 fF took 1.4 %.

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

## Not checked, or estimated

- Wire resistance: the configuration extracts capacitance only (parasitics = "c"). Estimates
  from the kit's typical sheet resistances (Magic's extraction deck: Metal2-5 88, TopMetal2 11
  mOhm/sq): the VDD and VSS columns (4 um, 890 um) would be 19 Ohm end to end on Metal4 alone, so
  a TopMetal2 strap of the same width runs over each, joined every 40 um (2.4 Ohm); a 4 um Metal3
  track 300 um long is 6.6 Ohm; the 0.3 um columns of the 10 uA bias lines 50 to 200 Ohm. No
  simulation here sees these. The channel's power grid is left to the channel's layout. These
  figures are from the layout before the range switching (890 um columns); this one's columns
  run up to about 1130 um and were not estimated again.
- The folded sink XMS: its two 120-finger pieces lie in two general rows, one under the other;
  no mismatch or gradient between them, or against the devices that set its current, was
  estimated. The wiring of its drain S grew by 15 fF with the folding (529 -> 544 fF in all).
- The switches that join a node n1..n3 to IN or PA (XSU1..3, XSV1..3) are drawn as every MOS,
  not in the switch style (n is no plate of the cap array); their n to IN and n to PA are 0.8 to
  1.1 fF each (table above).
- Density (signoff runs it only on a finished tile) and the antenna rules inside signoff; the
  kit's antenna deck is run by `make antenna` instead.
- The layout of a schematic change is made by the same script: the groups take the devices that
  their tables name, and say which are missing (`layout: note: ...`); anything else goes into a
  general row.
