* hand-written inverter netlist, for the canonical order of capacitor cards
.subckt test_inv A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
C7 a_1_2# VPB 0
C12 A Y 0.0012f
c3 VNB VGND 0.26392f
C0 Y A 0.08939f
C11 VPB Y 0.0061f
C2 A VPWR 0.07032f
.ends
