# The drawn core: csa_core

`layout/csa_core.py` draws csa_core (preamp, fbarray, replica) on IHP SG13G2 with KLayout's
Python API and the kit's PCells (library SG13_dev: nmos, pmos, cmim, rppd, ptap1, ntap1). It reads
the devices, sizes and connectivity from the schematic netlist, so a schematic change needs no
script change. The configuration of kind analog is `signoff/csa_core.toml`.

    make build/csa_core_sch.spice  # csa_core and its leaves in one netlist (the schematic LVS compares)
    make gds                       # build/gds/csa_core.gds (never committed); remakes the netlists first
    make netlist gds               # the same, spelled out: a slip in a leaf schematic reaches the layout
    make antenna                   # the kit's antenna deck, which signoff does not run
    make layout-png                # doc/layout.png (layout/png.py)
    signoff run signoff/csa_core.toml --only drc,lvs
    signoff extract signoff/csa_core.toml csa_core   # build/extracted/csa_core.spice

## What the script does

1. Reads `build/csa_core_sch.spice` and flattens csa_core: a child's net n of instance Xrep is
   Xrep_n, as the extraction names it. A device it cannot draw (another model, m other than 1, a
   number it cannot read, a port that reaches no device) stops it with exit code 1 and no GDS.
2. Places hand-chosen groups, each a row or rows:
   - the eight 2 pF units of fbarray, common-centroid in 2 x 4 (P0 F0 F1 P1 / P2 F3 F2 P3: the
     F and the P units both centred in the middle), in a ring of dummy units; every row of the
     array, the dummy rows too, at one vertical pitch;
   - the 13 long FET units (eight of fbarray, five of the replica), each five 2u/10u PCells in one
     strip of shared diffusion (each drain contact lies on the next source contact), in five rows:
     F and P units interleaved common-centroid in the outer columns, the replica's units down the
     middle; a substrate ring round each row;
   - the input device (75 fingers) and the replica's input device (same finger, same L) side by
     side, with dummy fingers at the ends, in a substrate ring;
   - the rest in general rows, wrapped at 300 um: NMOS (substrate ring), PMOS one row a body net
     (its own n-well with an ntap1 ring on that net: VDD, and VG for the replica's follower), then
     the resistors and the other capacitors. A cap over MIM.g's 5625 um2 is split into equal
     parallel units (40 pF: five of 72.9 um; 81.5 um: two of 57.6 um). An rppd up to 100 um is
     straight; a longer one is bent into an even number of segments, with the segment l that the
     kit's model turns into the schematic's length.
3. Wires with one fixed scheme, no router: Metal1/Metal2 are local (finger straps, gate poly
   bars, taps); each terminal rises to a Metal4 pin (multi-finger source and drain bars also every
   10 um); a Metal4 drop runs from each pin down into the channel under its row; each net has one
   Metal3 track a channel; a net in more than one channel, and every port, has a Metal4 column left
   of the rows. Metal5 and TopMetal1 are the MIM plates. VDD and VSS tracks and columns are 4 um
   wide; nets on 300 um or more of MOS channel width (the preamp's main branch) 1.5 um; the rest
   0.3 um. IN, PA and SVG come last in every channel, with VSS between IN and PA and VDD between PA
   and SVG, and the columns go the same way. Port labels are Metal4 texts (50/25) on the columns.
   VDD and VSS also have TopMetal2 straps over their columns.

## Results

All from runs on 2026-12-21 on build/gds/csa_core.gds made by `make gds` from this branch's
schematics; nothing here is simulated unless it says so.

| check | command | result | time |
|---|---|---|---|
| GDS | `make gds` | 130 devices, 22 rows, 31 columns; 332.5 x 1000.2 um | 3.1 s |
| DRC | `signoff run signoff/csa_core.toml --only drc` | 0 violations (kit deck main and maximal, latch-up included; density and antenna not run by signoff) | 10.2 s |
| LVS | `signoff run signoff/csa_core.toml --only lvs` | "130 devices and 10 ports match" | 4.2 s |
| extraction | `signoff extract signoff/csa_core.toml csa_core` | 637 devices (each finger apart; the dummies too), 610 wiring capacitors, 5.75 pF in all | 4.0 s |
| antenna | `make antenna` | 0 violations of 31 rules | 4.8 s |
| layout fault | `signoff run signoff/csa_core.toml --only faults` | caught by LVS: "cap_cmim: 13 in the layout, 12 in the schematic ...; unmatched nets of the layout: ... (1 cap_cmim top plate)" | 8 s |
| all but spec | `signoff run signoff/csa_core.toml --only lock,drc,lvs,pex,lef,rebuilt,goals,faults` | lock, drc, lvs, pex, faults pass; lef, rebuilt, goals N/A | 19.4 s |
| spec | `signoff run signoff/csa_core.toml --only spec` | core_pm fails: benches/coreloop.py does not exist yet | 5.7 s |

Area (signoff's csa_core.area_um2): 332,525 um2, the bounding box. The two 40 pF filter caps of
the preamp's bias lines take 53,000 um2 of MIM between them.

Net names in build/extracted/csa_core.spice: the ports keep theirs (IN, PA, SVG, VREF, VDD, ...);
inner nets are lower case: VG is `vg`, vbnc is `vbnc`, Xrep's B is `xrep_b`, Xpre's X is `xpre_x`,
Xfb's vgl is `xfb_vgl`. ngspice ignores case, so v(xdut.xcore.vg) works. Nets that the match cannot
tell apart get names from their place (net_22_51_n383_86): fbarray's B1..B3 and the inner nodes
of the FET units (Xfb_mf1_1, ..., Xrep_u4_4); a probe must not rely on those.

### The extracted core in the channel (func bench)

A scratch copy of benches/ and spice/ with spice/csa_core.spice replaced by an `.include` of the
extracted core, run by `tools/run-deck benches/func.sp CORNER cdet=...` (build/runs/func-*), next
to the same bench on the schematic core; one run each, no mismatch:

| corner, cdet | core | peak, high range (50 fC) | peak, low range (200 fC) | 4 x high / low |
|---|---|---|---|---|
| tt, 20 pF | schematic | 152.81 mV | 154.25 mV | 3.963 |
| tt, 20 pF | extracted | 151.39 mV | 153.59 mV | 3.943 (-0.50 %) |
| tt, 50 pF | schematic | 148.86 mV | 153.21 mV | 3.886 |
| tt, 50 pF | extracted | 147.21 mV | 152.60 mV | 3.859 (-0.71 %) |
| slow_cold, 50 pF | schematic | 136.86 mV | 140.85 mV | 3.887 |
| slow_cold, 50 pF | extracted | 135.55 mV | 140.27 mV | 3.865 (-0.55 %) |
| fast_hot, 50 pF | schematic | 162.57 mV | 167.94 mV | 3.872 |
| fast_hot, 50 pF | extracted | 160.40 mV | 167.30 mV | 3.835 (-0.96 %) |

The high range loses most (finding R16): each range switch XSA (40u/0.13u, 4 fingers) has 5.1 fF
of extracted wiring capacitance between its drain and source (drawn and extracted alone); in the high
range the three idle units hold B1..B3 at IN, so the three switches add about 15 fF from IN to PA,
0.75 % of the 2 pF Cf. Direct IN to PA is 5.1 fF, PA to SVG 14.4 fF. These are single runs of the
func bench, not the range_ratio row (mean - 3 sigma of the mm bench).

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
  gate area on the input row's dummy fingers (gates on VSS). Fix: each dummy's plates shorted to
  each other only.
- PA to SVG was 84 fF, the B1..B3 to SVG 18 fF each, with the tracks in name order: IN, PA and
  SVG are now kept apart by the VSS and VDD tracks (84 -> 14 fF).

## Not checked, or estimated

- Wire resistance: the configuration extracts capacitance only (parasitics = "c"). Estimates
  from the kit's typical sheet resistances (Magic's extraction deck: Metal2-5 88, TopMetal2 11
  mOhm/sq): the VDD and VSS columns (4 um, 890 um) would be 19 Ohm end to end on Metal4 alone, so
  a TopMetal2 strap of the same width runs over each, joined every 40 um (2.4 Ohm); a 4 um Metal3
  track 300 um long is 6.6 Ohm; the 0.3 um columns of the 10 uA bias lines 50 to 200 Ohm. No
  simulation here sees these. The channel's power grid is left to the channel's layout.
- Density (signoff runs it only on a finished tile) and the antenna rules inside signoff; the
  kit's antenna deck is run by `make antenna` instead.
- The layout of a schematic change is made by the same script: the groups take the devices that
  their tables name, and say which are missing (`layout: note: ...`); anything else goes into a
  general row.
