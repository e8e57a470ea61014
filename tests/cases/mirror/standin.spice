* Stand-in mirror cells

* 1:4 nfet mirror, two fingers a unit
.subckt mirror_nfet_small IN OUT VC S B
XM1 X IN S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XM2 S IN X B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XM3 Y1 IN S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XM4 S IN Y1 B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XM5 Y2 IN S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XM6 S IN Y2 B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XM7 Y3 IN S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XM8 S IN Y3 B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XM9 Y4 IN S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XM10 S IN Y4 B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XC1 IN VC X B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XC2 X VC IN B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XC3 OUT VC Y1 B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XC4 Y1 VC OUT B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XC5 OUT VC Y2 B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XC6 Y2 VC OUT B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XC7 OUT VC Y3 B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XC8 Y3 VC OUT B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XC9 OUT VC Y4 B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XC10 Y4 VC OUT B sky130_fd_pr__nfet_01v8 w=1 l=0.5
C1 X B 0.5f
C2 Y1 B 0.475f
C3 Y2 B 0.475f
C4 Y3 B 0.475f
C5 Y4 B 0.475f
C6 X Y1 0.05f
C7 X IN 0.1f
C8 Y1 OUT 0.1f
C9 Y2 OUT 0.1f
C10 Y3 OUT 0.1f
C11 Y4 OUT 0.1f
C12 IN B 2.0f
.ends

* 1:4 pfet mirror, two fingers a unit
.subckt mirror_pfet_medium IN OUT VC S B
XM1 X IN S B sky130_fd_pr__pfet_01v8 w=2 l=1
XM2 S IN X B sky130_fd_pr__pfet_01v8 w=2 l=1
XM3 Y1 IN S B sky130_fd_pr__pfet_01v8 w=2 l=1
XM4 S IN Y1 B sky130_fd_pr__pfet_01v8 w=2 l=1
XM5 Y2 IN S B sky130_fd_pr__pfet_01v8 w=2 l=1
XM6 S IN Y2 B sky130_fd_pr__pfet_01v8 w=2 l=1
XM7 Y3 IN S B sky130_fd_pr__pfet_01v8 w=2 l=1
XM8 S IN Y3 B sky130_fd_pr__pfet_01v8 w=2 l=1
XM9 Y4 IN S B sky130_fd_pr__pfet_01v8 w=2 l=1
XM10 S IN Y4 B sky130_fd_pr__pfet_01v8 w=2 l=1
XC1 IN VC X B sky130_fd_pr__pfet_01v8 w=2 l=0.5
XC2 X VC IN B sky130_fd_pr__pfet_01v8 w=2 l=0.5
XC3 OUT VC Y1 B sky130_fd_pr__pfet_01v8 w=2 l=0.5
XC4 Y1 VC OUT B sky130_fd_pr__pfet_01v8 w=2 l=0.5
XC5 OUT VC Y2 B sky130_fd_pr__pfet_01v8 w=2 l=0.5
XC6 Y2 VC OUT B sky130_fd_pr__pfet_01v8 w=2 l=0.5
XC7 OUT VC Y3 B sky130_fd_pr__pfet_01v8 w=2 l=0.5
XC8 Y3 VC OUT B sky130_fd_pr__pfet_01v8 w=2 l=0.5
XC9 OUT VC Y4 B sky130_fd_pr__pfet_01v8 w=2 l=0.5
XC10 Y4 VC OUT B sky130_fd_pr__pfet_01v8 w=2 l=0.5
C1 X B 0.8f
C2 Y1 B 0.8f
C3 Y2 B 0.8f
C4 Y3 B 0.8f
C5 Y4 B 0.8f
C6 X VC 0.2f
C7 Y1 VC 0.2f
C8 Y2 VC 0.2f
C9 Y3 VC 0.2f
C10 Y4 VC 0.2f
.ends

* 1:1 nfet mirror, one finger a unit, cascode longer than the mirror
.subckt mirror_corner_unity IN OUT VC S B
XM1 X IN S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XM2 Y1 IN S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XC1 IN VC X B sky130_fd_pr__nfet_01v8 w=1 l=1
XC2 OUT VC Y1 B sky130_fd_pr__nfet_01v8 w=1 l=1
C1 X B 0.3f
C2 Y1 B 0.3f
.ends

* 1:4 nfet mirror of 5 um fingers, every output mirror finger 1 % wider
.subckt mirror_nfet_wider IN OUT VC S B
XM1 X IN S B sky130_fd_pr__nfet_01v8 w=5 l=0.5
XM2 S IN X B sky130_fd_pr__nfet_01v8 w=5 l=0.5
XM3 Y1 IN S B sky130_fd_pr__nfet_01v8 w=5.05 l=0.5
XM4 S IN Y1 B sky130_fd_pr__nfet_01v8 w=5.05 l=0.5
XM5 Y2 IN S B sky130_fd_pr__nfet_01v8 w=5.05 l=0.5
XM6 S IN Y2 B sky130_fd_pr__nfet_01v8 w=5.05 l=0.5
XM7 Y3 IN S B sky130_fd_pr__nfet_01v8 w=5.05 l=0.5
XM8 S IN Y3 B sky130_fd_pr__nfet_01v8 w=5.05 l=0.5
XM9 Y4 IN S B sky130_fd_pr__nfet_01v8 w=5.05 l=0.5
XM10 S IN Y4 B sky130_fd_pr__nfet_01v8 w=5.05 l=0.5
XC1 IN VC X B sky130_fd_pr__nfet_01v8 w=5 l=0.5
XC2 X VC IN B sky130_fd_pr__nfet_01v8 w=5 l=0.5
XC3 OUT VC Y1 B sky130_fd_pr__nfet_01v8 w=5 l=0.5
XC4 Y1 VC OUT B sky130_fd_pr__nfet_01v8 w=5 l=0.5
XC5 OUT VC Y2 B sky130_fd_pr__nfet_01v8 w=5 l=0.5
XC6 Y2 VC OUT B sky130_fd_pr__nfet_01v8 w=5 l=0.5
XC7 OUT VC Y3 B sky130_fd_pr__nfet_01v8 w=5 l=0.5
XC8 Y3 VC OUT B sky130_fd_pr__nfet_01v8 w=5 l=0.5
XC9 OUT VC Y4 B sky130_fd_pr__nfet_01v8 w=5 l=0.5
XC10 Y4 VC OUT B sky130_fd_pr__nfet_01v8 w=5 l=0.5
C1 X B 0.5f
C2 Y1 B 0.475f
C3 Y2 B 0.475f
C4 Y3 B 0.475f
C5 Y4 B 0.475f
.ends
