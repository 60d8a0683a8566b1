* DC-path test case (layout/dc_paths.py): an element it has no rule for (an inductor); it must
* refuse to judge (exit 2), not pass.
.subckt dut VDD VSS IN OUT
L1 IN OUT 1n
C1 OUT VSS 1p
.ends
