* Capacitor-only mirror cells with known unit nodes

* Y2 1.00493 % above X, the other output units inside
.subckt mirror_nfet_small IN OUT VC S B
C1 X S 6f
C2 X B 4f
C3 Y1 S 10.05f
C4 Y2 S 10.101f
C5 Y3 S 10f
C6 Y4 S 10.03f
.ends

* X 0.98512 % above Y4, with Y1 in three resistor pieces
.subckt mirror_pfet_medium IN OUT VC S B
C1 X VC 10.099f
R1 Y1 Y1__1 10
R2 Y1 Y1__2 10
C2 Y1__1 VC 5.05f
C3 Y1__2 VC 5.04f
C4 Y1__1 Y1__2 5f
C5 Y2 VC 10.099f
C6 Y3 VC 10.05f
C7 Y4 VC 10f
.ends

* X 1.00493 % above Y1, coupled to Y1
.subckt mirror_corner_unity IN OUT VC S B
C1 X S 9.101f
C2 Y1 S 9f
C3 X Y1 1f
.ends
