* well devices of flip_drv's floating domain, which its layout does not draw as devices

.subckt flip_drv_wells BOOT S VSS
* p-well on S to the deep n-well on BOOT, sidewall only: the kit's series
* resistance at full area stalls the solver
xdpw S BOOT sky130_fd_pr__model__parasitic__diode_pw2dn area=1 perim=80

* deep n-well to substrate
xddnw VSS BOOT sky130_fd_pr__model__parasitic__diode_ps2dn area=600 perim=100
.ends flip_drv_wells
