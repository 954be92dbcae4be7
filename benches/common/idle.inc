* SENSOR IDLE
* No measurement or calibration is started, the LO is stopped low and the comparators read 0.
vcalibrate calibrate 0 0
vstart start 0 0
vcell0 cell0 0 0
vcell1 cell1 0 0
vcell2 cell2 0 0
vcell3 cell3 0 0
vlo_sync lo_sync 0 0
vharmonic harmonic 0 0
vchop chop 0 0
vcmp_ip cmp_ip 0 0
vcmp_in cmp_in 0 0
vcmp_qp cmp_qp 0 0
vcmp_qn cmp_qn 0 0
vlo lo_src 0 0
rlo0 lo_src LO0 100
rlo90 lo_src LO90 100
rlo180 lo_src LO180 100
rlo270 lo_src LO270 100
