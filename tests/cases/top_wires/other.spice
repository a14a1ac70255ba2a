* other, extracted
.subckt other p q r vss
C0 p vss 4f
C1 q r 7f
C2 r vss 1.5f
.ends
