* groupstrip csa_core: the preamplifier, its feedback/compensation array and the replica.
* Hand-written level over the xschem leaves preamp, fbarray and replica (netlisted into build/).
* This is the core that is drawn (layout/csa_core.py); it carries no estimated wire loads: the
* extraction gives the wiring inside it, and the off-core part of IN's wire is in channel.spice.
*
* Ports: VDD VSS; IN (strip); PA (preamp output, for probing); SVG (shaper virtual ground, the
* pole-zero cells' far end); VREF (copy of IN's DC level, to the shaper); RANGE (0: high range,
* 1: low range); ISNK_PA, ISRC_PA, ISNK_REP (bias lines, 10 uA each).
* rep_a, rep_b: the replica's servo nodes A and B, nets of this level so that the startup bench
* reads the VG servo's error (A - B) on the drawn core's extraction too.
.include ../build/preamp.spice
.include ../build/fbarray.spice
.include ../build/replica.spice

.subckt csa_core VDD VSS IN PA SVG VREF RANGE ISNK_PA ISRC_PA ISNK_REP
Xpre VDD VSS IN PA ISNK_PA ISRC_PA vbnc preamp
Xfb VDD VSS IN PA SVG VG RANGE fbarray
Xrep VDD VSS VREF VG ISNK_PA ISRC_PA vbnc ISNK_REP rep_a rep_b replica
.ends csa_core
