* well devices of ad_pass, which its layout does not draw as devices

.subckt ad_pass_wells VNVC VR BODY VSS
* p+ source and drain into the body well, collector to the substrate
xqvnvc VSS BODY VNVC sky130_fd_pr__pnp_05v5_W3p40L3p40 m=4 mult=4
xqvr VSS BODY VR sky130_fd_pr__pnp_05v5_W3p40L3p40 m=4 mult=4
.ends ad_pass_wells
