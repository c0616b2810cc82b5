* measure_func.sp  Known-answer waveforms for the function checks
* ----------------------------------------------------------------------------
* The function testbench's timeline with ideal edges: every check passes, but
* VDDINT 50 ns after the first request is @DOWN50@ V and READY sits at
* @PARK@ V from 700 ns to 705 ns
* ----------------------------------------------------------------------------
.subckt fake_core
vrep       rep       0   pwl(0 0 357n 0 357.1n 1.8 385.5n 1.8 385.6n 0
+                            907.5n 0 907.6n 1.8 935.5n 1.8 935.6n 0
+                            1457n 0 1457.1n 1.8 1485.5n 1.8 1485.6n 0)
.ends
.subckt fake_harness
xdut fake_core
.ends
xh fake_harness

vhalf      half      0   0.9
vfire      fire      0   pwl(0 0 355n 0 355.1n 1.8 385n 1.8 385.1n 0
+                            905n 0 905.1n 1.8 935n 1.8 935.1n 0
+                            1455n 0 1455.1n 1.8 1485n 1.8 1485.1n 0)
vtrip      trip      0   pwl(0 0 362n 0 362.1n 1.8 386n 1.8 386.1n 0
+                            907n 0 907.1n 1.8 936n 1.8 936.1n 0
+                            1462n 0 1462.1n 1.8 1486n 1.8 1486.1n 0)
vready     ready     0   pwl(0 0 335n 0 335.1n 1.8 355n 1.8 355.1n 0 390n 0 390.1n 1.8
+                            555n 1.8 555.1n 0 699.9n 0 700n @PARK@ 705n @PARK@ 705.1n 0
+                            875n 0 875.1n 1.8 905n 1.8 905.1n 0 940n 0 940.1n 1.8
+                            1105n 1.8 1105.1n 0 1425n 0 1425.1n 1.8 1455n 1.8 1455.1n 0
+                            1490n 0 1490.1n 1.8)
vreject    reject    0   pwl(0 0 365n 0 365.1n 1.8 375n 1.8 375.1n 0)
vsel       sel_lo    0   pwl(0 0 355n 0 355.1n 1.8 555n 1.8 555.1n 0
+                            905n 0 905.1n 1.8 1105n 1.8 1105.1n 0 1455n 0 1455.1n 1.8)
verr       err       0   0
vvddint    vddint    0   pwl(0 1.4 355n 1.4 362n 1.1 395n 1.1 400n @DOWN50@ 410n @DOWN50@
+                            415n 1.1 555n 1.1 655n 1.4 905n 1.4 912n 1.1 1105n 1.1
+                            1205n 1.4 1455n 1.4 1462n 1.1 1780n 1.1)
.control
tran 0.05n 1780n
.endc
.include @ROOT@/benches/measure/func.ctl
.end
