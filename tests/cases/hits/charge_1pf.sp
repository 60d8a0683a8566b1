* model/hits.py's include into 1 pF: between and after the pulses V(in) = (charge so far) / 1 pF
* hits.inc is written next to this deck by tests/test_hits.py; its trains end before 100 us.
.include hits.inc
c1 in 0 1p
* a DC path for the node; 1e15 ohm x 1 pF = 1000 s, so the droop over 100 us is 1e-7 of V
rleak in 0 1e15
.control
tran 1n 100u uic
wrdata vin.txt v(in)
.endc
.end
