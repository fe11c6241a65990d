* esso_driver_1v8: 1.8 V tri-state output driver, about 34 ohm each way at tt

.subckt esso_driver_1v8 A EN PAD VDD VSS

* enable inverter
xenp enb EN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
xenn enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15

* pullup gating, nand2(A, EN)
xnap1 nup A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
xnap2 nup EN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
xnan1 nup A nnd VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
xnan2 nnd EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15

* pulldown gating, nor2(A, !EN)
xnop1 nno A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15
xnop2 pdn enb nno VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15
xnon1 pdn A VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xnon2 pdn enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15

* pullup gate drive, tapered inverter pair
xpi1p pu1 nup VDD VDD sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15
xpi1n pu1 nup VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
xpi2p pug pu1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=7 l=0.15 m=3
xpi2n pug pu1 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=2

* pulldown gate drive, tapered inverter pair
xdi1p pd1 pdn VDD VDD sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15
xdi1n pd1 pdn VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
xdi2p pdg pd1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=7 l=0.15 m=2
xdi2n pdg pd1 VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15

* output stage
* The pullup fingers are 7 um wide because the kit's pfet_01v8_hvt bin at
* 4 to 5 um and 0.15 um gives less current at ff than at tt.
xmp PAD pug VDD VDD sky130_fd_pr__pfet_01v8_hvt w=7 l=0.15 m=34
xmn PAD pdg VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=12

.ends esso_driver_1v8
