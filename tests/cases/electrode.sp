* Three-electrode model of the dopamine and serotonin sensor (outside the IP; the bench's load).
* The electrochemical cell as the architecture's section 3 draws it:
*   ce -[100 kOhm || 1 nF]- n1 -[Rs 10 kOhm]- s ;  s -[10 kOhm]- re ;  s -[Rp 1 GOhm || Cp 100 pF || I_f]- we
* I_f flows from s into we, so a positive red-ox current is a positive reading.
* ifar: faradaic current (A) until t2, then ifar2 until t3, then ifar3 (1 us steps); the bench sets them.
* Elements here are ideal: they model the sensor, not silicon.
.subckt jb_electrode ce re we ifar=0 ifar2=0 t2=1 ifar3=0 t3=2
* counter-electrode interface: double layer 1 nF across 100 kOhm charge transfer
rce  ce n1 100k
cce  ce n1 1n
* solution resistance to the sensing point s, and the reference electrode's own resistance
rs   n1 s  10k
rre  s  re 10k
* working-electrode interface: Rp 1 GOhm, Cp 100 pF, and the faradaic source
rp   s  we 1g
cp   s  we 100p
if_f s  we pwl(0 {ifar} {t2} {ifar} {t2+1u} {ifar2} {t3} {ifar2} {t3+1u} {ifar3})
.ends jb_electrode
