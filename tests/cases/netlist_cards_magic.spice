* hand-written inverter netlist, for the canonical order of capacitor cards
.subckt test_inv A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
C0 Y VPB 0.0061f
C1 VPWR A 0.07032f
C2 A Y 0.08939f
C3 VGND VNB 0.26392f
C4 Y A 0.0012f
C5 VPB a_1_2# 0
.ends
