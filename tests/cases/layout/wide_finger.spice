* Layout test case that the script must refuse: one finger (l = 310 um) is wider than a 300 um row,
* so no folding into pieces of whole fingers can fit it.
.subckt unit VSS D G
XML D G VSS VSS sg13_lv_nmos w=1u l=310u ng=1 m=1
.ends
