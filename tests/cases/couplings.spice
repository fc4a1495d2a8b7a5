* wiring capacitance of known size beside three MIM devices that must not count
.subckt core SP SN OUTP OUTN AP AN VSS VCM P2B
X0 SP OUTP cap_cmim l=12.86u w=12.86u
X1 SN OUTN cap_cmim l=12.86u w=12.86u
X2 AP VCM cap_cmim l=12.86u w=12.86u
C1 SP OUTP 1.5f
C2 OUTP SP 0.5e-15
C3 SP AP 0.25f
C4 AP OUTP 1e-16
C5 SN OUTN 0.2f
C6 AN SN 3f
C7 OUTN
+ AN 0.75f
C8 SP VSS 10f
C9 AP VSS 20f
C10 VCM AP 1.5f
C11 AP AN 2f
C12 AP SN 0.3f
C13 AN VSS 12f
C14 P2B AN 500a
C15 OUTP AN 0.4f
.ends core
