* Layout test case: MOS wider than a 300 um row, folded into parallel pieces of whole fingers. XMS
* (240 fingers of 10u/2u, about 580 um in one PCell) is two pieces of 120; XMW (241) one of 121 and one
* of 120; XMN (10 fingers) fits and stays whole.
.subckt fold VSS D S G
XMS S G VSS VSS sg13_lv_nmos w=2400u l=2u ng=240 m=1
XMW D G VSS VSS sg13_lv_nmos w=2410u l=2u ng=241 m=1
XMN D G S VSS sg13_lv_nmos w=100u l=2u ng=10 m=1
.ends
