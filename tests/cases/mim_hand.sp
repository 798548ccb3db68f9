* mim_balance test: three capacitors and their couplings, by hand
.subckt mim_hand C1 C2 C3 BOT
C1 C1 BOT 300f
C2 C2 BOT 301f
C3 C3 BOT 602f
C13 C1 C3 11f
C23 C2 C3 11.3f
C12 C1 C2 4f
.ends
