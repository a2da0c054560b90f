* IN and OUT split into pieces as rc extraction writes them: 1.8 fF
C0 IN__1 OUT__4 0.6f
C1 out__2 In__2 0.7f
C2 IN OUT__5
+ 0.5f
C3 IN__1 IN__2 9f
C4 OUT__4 OUT__5 9f
C5 IN__2 VSS 20f
C6 OUT__4 VDDA 20f
R0 IN__1 IN__2 12.5
R1 OUT__4 OUT__5 8.2
R2 OUT__5 OUT 3.1
