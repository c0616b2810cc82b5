* ----------------------------------------------------------------------------
* autodrop.spice  Autodrop macro, blocks joined
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* core with the regulator feedback brought out (FB), for the loop testbench
* ----------------------------------------------------------------------------

.subckt autodrop_core VDD VSS VREF IBIAS VDDINT FB DROP SEL_LO FIRE TRIP

* logic inputs through kit buffers
xbuf_sel   SEL_LO VSS VSS VDD VDD sel_int  sky130_fd_sc_hd__buf_2
xbuf_fire  FIRE   VSS VSS VDD VDD fire_int sky130_fd_sc_hd__buf_8

* bias and references
xbias      VDD VSS IBIAS ibn ibp                      ad_bias
xladder    VDD VSS VREF sel_int vset vmid vlo         ad_ladder

* regulator, each follower closed on its own output here
xota       VDD VSS FB vset g drv fire_int ibn iadapt hop
+          hout hout rout rout fset ad_ota
xpass      VDD VSS g drv VDDINT iadapt hop vlo fset ibn ad_pass

* quick dropper and its timer
xcmp       VDD VSS vmid VDDINT mid ibn fire_int       ad_cmp_mid
xreplica   VDD VSS fire_int rep ibn                   ad_replica
xtimer     VDD VSS fire_int rep mid trip_int ibn ibp  ad_timer
xdriver    VDD VSS vgd fire_int trip_int gdrop ibn rd ad_driver
xdropper   DROP   gdrop VSS vgd rd                    ad_dropper

* trip out through a kit buffer
xbuf_trip  trip_int VSS VSS VDD VDD TRIP              sky130_fd_sc_hd__buf_2

* estimated wire loads between blocks
cw_vddint  VDDINT VSS 100f
cw_fire    fire_int VSS 20f
cw_trip    trip_int VSS 20f
cw_mid     mid    VSS 10f
cw_vmid    vmid   VSS 10f
cw_g       g      VSS 20f
cw_rd      rd     VSS 20f

.ends autodrop_core

* ----------------------------------------------------------------------------
* macro
* ----------------------------------------------------------------------------

.subckt autodrop VDD VSS VREF IBIAS VDDINT SEL_LO FIRE TRIP
xcore VDD VSS VREF IBIAS VDDINT VDDINT VDDINT SEL_LO FIRE TRIP autodrop_core
.ends autodrop
