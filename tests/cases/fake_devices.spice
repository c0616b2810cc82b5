* ----------------------------------------------------------------------------
* fake_devices.spice  Square-law stand-ins carrying the kit's device names
* ----------------------------------------------------------------------------

* Id = 0.5 mA * (Vgs - 0.5 V)^2 in saturation, so each current has a closed form.
.model square_law nmos level=1 vto=0.5 kp=100u lambda=0

.subckt sky130_fd_pr__nfet_01v8 d g s b
msky130_fd_pr__nfet_01v8 d g s b square_law w=10u l=1u
.ends

.subckt sky130_fd_pr__pfet_01v8_lvt d g s b
msky130_fd_pr__pfet_01v8_lvt d g s b square_law w=10u l=1u
.ends

.subckt sky130_fd_pr__pfet_01v8 d g s b
msky130_fd_pr__pfet_01v8 d g s b square_law w=10u l=1u
.ends
