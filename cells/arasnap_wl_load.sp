* Arasnap wordline load, the gates of the 15 cells of a row that are not simulated
*
* One kit access device a side with m=15 (the kit's own subcircuit, so m is safe there;
* the copies share one mismatch draw, which a load can afford).
* The side whose storage node is low conducts when WL rises. Its bitline end is tied low
* as well, as a half-selected bitline ends up late in a long pulse, so the load draws no
* read current from VDD. That overstates its gate charge by about 15 % against a device
* in saturation (6.2 fC against 5.3 fC for the 15 devices, tt 1.2 V 27 C), on the slow side
* for the wordline. The other side holds a high node under a precharged bitline and stays off.

.subckt arasnap_wl_load WL VDD VSS
* storage low, conducting
XPGLO VSS WL VSS VSS sg13_lv_nmos w=0.2u l=0.13u m=15
* storage high, bitline precharged
XPGHI VDD WL VDD VSS sg13_lv_nmos w=0.2u l=0.13u m=15
.ends arasnap_wl_load
