* Capacitor-only mirror cells with known X and Y

* Y per unit 1.00493 % above X
.subckt mirror_nfet_small IN OUT VC S B
C1 X S 6f
C2 X B 4f
C3 Y S 40.404f
.ends

* X 0.98512 % above Y per unit, with Y in three resistor pieces
.subckt mirror_pfet_medium IN OUT VC S B
C1 X VC 10.099f
R1 Y Y__1 10
R2 Y Y__2 10
C2 Y__1 VC 20f
C3 Y__2 VC 20f
C4 Y__1 Y__2 5f
.ends

* X 1.00493 % above Y, coupled to Y
.subckt mirror_corner_unity IN OUT VC S B
C1 X S 9.101f
C2 Y S 9f
C3 X Y 1f
.ends
