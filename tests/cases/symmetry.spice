* Two halves with known wiring capacitance, for tests/symmetry.test
.subckt halves outp outn ccp ccn vss vbr
X0 outp ccp cap_cmim w=10u l=10u
X1 outn ccn cap_cmim w=10u l=10u
C0 outp vss 10f
C1 outn vss 9.6f
C2 outp vss 2e-16
C3 ccn outp 2.5f
C4 ccp outn
+ 1.2e-15
C5 ccp ccn 7f
C6 outp outn 3f
C7 outp vbr 0.5f
C8 outn vbr 0.45f
C9 ccp vss 1e-15
C10 ccn vss 1.0f
.ends halves
