* measure_func.sp  Known-answer waveforms for the function checks
* ----------------------------------------------------------------------------
* The function testbench's timeline with ideal edges: every check passes, but
* VDDINT 50 ns after the first request is @DOWN50@ V and READY sits at
* @PARK@ V from 700 ns to 705 ns
* The internal TRIP rises 1 ns ahead of the TRIP pin, at 361.05 ns and
* 1461.05 ns. HOP drops from 358.05 ns to 360.05 ns, then falls to @HOP_LOW@ V
* at 375.05 ns and to @HEAVY_HOP_LOW@ V at 1470.05 ns, so the loop closes
* 14 ns and 9 ns after TRIP. After the closings VDDINT bumps to @PEAK1@ V and
* @PEAK2@ V (10 uA) and to @HEAVY1@ V and @HEAVY2@ V (5 mA). The bumps to
* 1.25 V and 1.22 V come before the closings and those to 1.3 V come after
* the windows, which end at 455.05 ns and 1555.05 ns. With no fall after TRIP
* the closing reads 94 ns and the peak from TRIP is 1.25 V or 1.22 V.
* ----------------------------------------------------------------------------
.subckt fake_core
vrep       rep       0   pwl(0 0 357n 0 357.1n 1.8 385.5n 1.8 385.6n 0
+                            907.5n 0 907.6n 1.8 935.5n 1.8 935.6n 0
+                            1457n 0 1457.1n 1.8 1485.5n 1.8 1485.6n 0)
vtrip      trip_int  0   pwl(0 0 361n 0 361.1n 1.8 386n 1.8 386.1n 0
+                            906n 0 906.1n 1.8 936n 1.8 936.1n 0
+                            1461n 0 1461.1n 1.8 1486n 1.8 1486.1n 0)
vhop       hop       0   pwl(0 0 355n 0 355.1n 1.8 358n 1.8 358.1n 0 360n 0 360.1n 1.8
+                            375n 1.8 375.1n @HOP_LOW@ 500n @HOP_LOW@ 500.1n 0
+                            905n 0 905.1n 1.8 920n 1.8 920.1n 0
+                            1455n 0 1455.1n 1.8 1470n 1.8 1470.1n @HEAVY_HOP_LOW@
+                            1600n @HEAVY_HOP_LOW@ 1600.1n 0)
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
vvddint    vddint    0   pwl(0 1.4 355n 1.4 362n 1.1 365n 1.1 366n 1.25 367n 1.1
+                            380n 1.1 381n @PEAK1@ 382n 1.1 385n 1.1 386n @PEAK2@ 387n 1.1
+                            395n 1.1 400n @DOWN50@ 410n @DOWN50@ 415n 1.1
+                            470n 1.1 471n 1.3 472n 1.1 555n 1.1 655n 1.4 905n 1.4 912n 1.1
+                            1105n 1.1 1205n 1.4 1455n 1.4 1462n 1.1 1464n 1.1 1465n 1.22
+                            1466n 1.1 1474n 1.1 1475n @HEAVY1@ 1476n 1.1 1479n 1.1
+                            1480n @HEAVY2@ 1481n 1.1 1570n 1.1 1571n 1.3 1572n 1.1 1780n 1.1)
.control
tran 0.05n 1780n
.endc
.include @ROOT@/benches/measure/func.ctl
.end
