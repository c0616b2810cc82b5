* measure_hoptrain.sp  Known-answer waveforms for the hop-train figures
.include @ROOT@/tests/cases/fake_devices.spice

* ----------------------------------------------------------------------------
* FIRE crosses 0.9 V at 355.5 ns + 390 ns k (k = 0 to 5) and stays high for
* 30 ns; hop 4's pulse rises to @FIRE4@ V. In each hop VDDINT falls from 1.4 V
* at 1 ns after FIRE through 1.115 V at the hop's time (7, @T2@, 7.5, 7.2,
* @T5@ and 7.1 ns), to its lowest level at 12 ns (1.09, 1.09, @VMIN3@, 1.09,
* 1.09 and @VMIN6@ V), then sits at 1.1 V plus the hop's error from 45 to
* 55 ns (+@E1@, +2, +2, -@E4@, +2 and +2 mV) and is back at 1.4 V by 150 ns.
* VGD is 0.80 V less 10 mV a hop, stepping 5 ns before each FIRE. REJECT
* pulses to @REJECT@ V at 600 ns.
* ----------------------------------------------------------------------------

.subckt fake_core
vvgd       vgd       0   pwl(0 0.80 740n 0.80 740.1n 0.79 1130n 0.79 1130.1n 0.78
+                            1520n 0.78 1520.1n 0.77 1910n 0.77 1910.1n 0.76
+                            2300n 0.76 2300.1n 0.75)
.ends

.subckt fake_harness
xdut fake_core
.ends

vfire      fire      0   pwl(0 0 355.4n 0 355.6n 1.8 385.5n 1.8 385.6n 0
+                            745.4n 0 745.6n 1.8 775.5n 1.8 775.6n 0
+                            1135.4n 0 1135.6n 1.8 1165.5n 1.8 1165.6n 0
+                            1525.4n 0 1525.6n @FIRE4@ 1555.5n @FIRE4@ 1555.6n 0
+                            1915.4n 0 1915.6n 1.8 1945.5n 1.8 1945.6n 0
+                            2305.4n 0 2305.6n 1.8 2335.5n 1.8 2335.6n 0)
vhalf      half      0   0.9
vreject    reject    0   pwl(0 0 600n 0 600.1n @REJECT@ 610n @REJECT@ 610.1n 0)
verr       err       0   0

* VDDINT: 1.4 V and one dip a hop, each from a source of its own in series
vbase      vddint    n1  1.4
vhop1      n1  n2  pwl(0 0 356.5n 0 362.5n -0.285 367.5n -0.31 375.5n -0.3
+                      400.5n {@E1@m - 0.3} 410.5n {@E1@m - 0.3} 505.5n 0)
vhop2      n2  n3  pwl(0 0 746.5n 0 {745.5n + @T2@n} -0.285 757.5n -0.31 765.5n -0.3
+                      790.5n -0.298 800.5n -0.298 895.5n 0)
vhop3      n3  n4  pwl(0 0 1136.5n 0 1143n -0.285 1147.5n {@VMIN3@ - 1.4} 1155.5n -0.3
+                      1180.5n -0.298 1190.5n -0.298 1285.5n 0)
vhop4      n4  n5  pwl(0 0 1526.5n 0 1532.7n -0.285 1537.5n -0.31 1545.5n -0.3
+                      1570.5n {-0.3 - @E4@m} 1580.5n {-0.3 - @E4@m} 1675.5n 0)
vhop5      n5  n6  pwl(0 0 1916.5n 0 {1915.5n + @T5@n} -0.285 1927.5n -0.31 1935.5n -0.3
+                      1960.5n -0.298 1970.5n -0.298 2065.5n 0)
vhop6      n6  0   pwl(0 0 2306.5n 0 2312.6n -0.285 2317.5n {@VMIN6@ - 1.4} 2325.5n -0.3
+                      2350.5n -0.298 2360.5n -0.298 2455.5n 0)
xh fake_harness

.control
tran 0.01n 2420n
.endc
.include @ROOT@/benches/measure/hoptrain.ctl
.end
