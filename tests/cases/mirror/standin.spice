* Stand-in mirror cells

* 1:4 nfet mirror, two fingers a unit
.subckt mirror_nfet_small IN OUT VC S B
XM1 X IN S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XM2 S IN X B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XM3 Y IN S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XM4 S IN Y B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XM5 Y IN S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XM6 S IN Y B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XM7 Y IN S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XM8 S IN Y B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XM9 Y IN S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XM10 S IN Y B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XC1 IN VC X B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XC2 X VC IN B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XC3 OUT VC Y B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XC4 Y VC OUT B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XC5 OUT VC Y B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XC6 Y VC OUT B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XC7 OUT VC Y B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XC8 Y VC OUT B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XC9 OUT VC Y B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XC10 Y VC OUT B sky130_fd_pr__nfet_01v8 w=1 l=0.5
C1 X B 0.5f
C2 Y B 1.9f
C3 X Y 0.05f
C4 X IN 0.1f
C5 Y OUT 0.4f
C6 IN B 2.0f
.ends

* 1:4 pfet mirror, two fingers a unit
.subckt mirror_pfet_medium IN OUT VC S B
XM1 X IN S B sky130_fd_pr__pfet_01v8 w=2 l=1
XM2 S IN X B sky130_fd_pr__pfet_01v8 w=2 l=1
XM3 Y IN S B sky130_fd_pr__pfet_01v8 w=2 l=1
XM4 S IN Y B sky130_fd_pr__pfet_01v8 w=2 l=1
XM5 Y IN S B sky130_fd_pr__pfet_01v8 w=2 l=1
XM6 S IN Y B sky130_fd_pr__pfet_01v8 w=2 l=1
XM7 Y IN S B sky130_fd_pr__pfet_01v8 w=2 l=1
XM8 S IN Y B sky130_fd_pr__pfet_01v8 w=2 l=1
XM9 Y IN S B sky130_fd_pr__pfet_01v8 w=2 l=1
XM10 S IN Y B sky130_fd_pr__pfet_01v8 w=2 l=1
XC1 IN VC X B sky130_fd_pr__pfet_01v8 w=2 l=0.5
XC2 X VC IN B sky130_fd_pr__pfet_01v8 w=2 l=0.5
XC3 OUT VC Y B sky130_fd_pr__pfet_01v8 w=2 l=0.5
XC4 Y VC OUT B sky130_fd_pr__pfet_01v8 w=2 l=0.5
XC5 OUT VC Y B sky130_fd_pr__pfet_01v8 w=2 l=0.5
XC6 Y VC OUT B sky130_fd_pr__pfet_01v8 w=2 l=0.5
XC7 OUT VC Y B sky130_fd_pr__pfet_01v8 w=2 l=0.5
XC8 Y VC OUT B sky130_fd_pr__pfet_01v8 w=2 l=0.5
XC9 OUT VC Y B sky130_fd_pr__pfet_01v8 w=2 l=0.5
XC10 Y VC OUT B sky130_fd_pr__pfet_01v8 w=2 l=0.5
C1 X B 0.8f
C2 Y B 3.2f
C3 X VC 0.2f
C4 Y VC 0.8f
.ends

* 1:1 nfet mirror, one finger a unit, cascode longer than the mirror
.subckt mirror_corner_unity IN OUT VC S B
XM1 X IN S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XM2 Y IN S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XC1 IN VC X B sky130_fd_pr__nfet_01v8 w=1 l=1
XC2 OUT VC Y B sky130_fd_pr__nfet_01v8 w=1 l=1
C1 X B 0.3f
C2 Y B 0.3f
.ends

* 1:4 nfet mirror of 5 um fingers, every output mirror finger 1 % wider
.subckt mirror_nfet_wider IN OUT VC S B
XM1 X IN S B sky130_fd_pr__nfet_01v8 w=5 l=0.5
XM2 S IN X B sky130_fd_pr__nfet_01v8 w=5 l=0.5
XM3 Y IN S B sky130_fd_pr__nfet_01v8 w=5.05 l=0.5
XM4 S IN Y B sky130_fd_pr__nfet_01v8 w=5.05 l=0.5
XM5 Y IN S B sky130_fd_pr__nfet_01v8 w=5.05 l=0.5
XM6 S IN Y B sky130_fd_pr__nfet_01v8 w=5.05 l=0.5
XM7 Y IN S B sky130_fd_pr__nfet_01v8 w=5.05 l=0.5
XM8 S IN Y B sky130_fd_pr__nfet_01v8 w=5.05 l=0.5
XM9 Y IN S B sky130_fd_pr__nfet_01v8 w=5.05 l=0.5
XM10 S IN Y B sky130_fd_pr__nfet_01v8 w=5.05 l=0.5
XC1 IN VC X B sky130_fd_pr__nfet_01v8 w=5 l=0.5
XC2 X VC IN B sky130_fd_pr__nfet_01v8 w=5 l=0.5
XC3 OUT VC Y B sky130_fd_pr__nfet_01v8 w=5 l=0.5
XC4 Y VC OUT B sky130_fd_pr__nfet_01v8 w=5 l=0.5
XC5 OUT VC Y B sky130_fd_pr__nfet_01v8 w=5 l=0.5
XC6 Y VC OUT B sky130_fd_pr__nfet_01v8 w=5 l=0.5
XC7 OUT VC Y B sky130_fd_pr__nfet_01v8 w=5 l=0.5
XC8 Y VC OUT B sky130_fd_pr__nfet_01v8 w=5 l=0.5
XC9 OUT VC Y B sky130_fd_pr__nfet_01v8 w=5 l=0.5
XC10 Y VC OUT B sky130_fd_pr__nfet_01v8 w=5 l=0.5
C1 X B 0.5f
C2 Y B 1.9f
.ends
