* Three-electrode model of the dopamine and serotonin sensor (outside the IP; the bench's load).
* The electrochemical cell as the architecture's section 3 draws it:
*   ce -[rce || cce]- n1 -[Rs]- s ;  s -[rre]- re ;  s -[Rp || Cp || I_f]- we
* I_f flows from s into we, so a positive red-ox current is a positive reading.
* ifar: faradaic current (A) until t2, then ifar2 until t3, then ifar3 (1 us steps); the bench sets them.
* Element values are the global parameters below, whose values are the specified electrode; a deck that
* wants another electrode sets them after including this file (the last .param of a name wins), or
* `signoff sim ... --at el_cp=300p` does (the robustness run, benches/robust.sp).
* Elements here are ideal: they model the sensor, not silicon.
* el_rce, el_cce: counter-electrode interface, charge transfer across its double layer (100 kOhm, 1 nF)
* el_rs: solution resistance to the sensing point s; el_rre: the reference electrode's own resistance
* el_rp, el_cp: working-electrode interface (1 GOhm, 100 pF)
.param el_rce=100k el_cce=1n el_rs=10k el_rre=10k el_rp=1g el_cp=100p
.subckt jb_electrode ce re we ifar=0 ifar2=0 t2=1 ifar3=0 t3=2
rce  ce n1 {el_rce}
cce  ce n1 {el_cce}
rs   n1 s  {el_rs}
rre  s  re {el_rre}
rp   s  we {el_rp}
cp   s  we {el_cp}
if_f s  we pwl(0 {ifar} {t2} {ifar} {t2+1u} {ifar2} {t3} {ifar2} {t3+1u} {ifar3})
.ends jb_electrode
