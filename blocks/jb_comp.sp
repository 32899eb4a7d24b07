* jb_comp: clocked comparator of the Jabot-redox channel (IHP SG13G2 lv MOS, vdda 1.08..1.32 V)
*
* Continuous NMOS-input preamp (gain ~8, isolates the inputs from the latch's kick-back), StrongARM
* regenerative latch (reset while clk is low, decides on the rising edge), NAND SR latch that holds q/qb
* through the reset phase, output inverters. All own MOS, no standard cells.
*
* Ports
*   vdda vss  supply
*   inp inn   inputs, common mode 0.35..0.85 V
*   clk       strobe, full swing at vdda level (from the digital supply, equal in value); rising edge decides
*   q qb      q = 1 when V(inp) > V(inn) at the last rising edge of clk; held until the next decision
*   ib        bias current 0.5 uA flowing INTO this pin (from jb_bias); own NMOS diode terminates it
*   pd        high (vdda level): no static current, q low (qb high)
*
* Budget (tt): 1.5 uA static from vdda (preamp tail 3 x ib); latch and logic draw only switching charge.
* Decides within 100 ns at 1 mV overdrive, hysteresis < 5 mV, kick-back < 1 mV from 10 kOhm.
*
.subckt jb_comp vdda vss inp inn clk q qb ib pd

* ---- pd inverter (own, on vdda)
xipn  pdb  pd   vss  vss  sg13_lv_nmos w=0.3u l=0.13u
xipp  pdb  pd   vdda vdda sg13_lv_pmos w=0.6u l=0.13u

* ---- bias: ib into an NMOS diode, tail 3 x (same 1u finger as the diode)
xmb   ib   ib   vss  vss  sg13_lv_nmos w=1u l=4u
xmt   tail ib   vss  vss  sg13_lv_nmos w=3u l=4u ng=3    ; 1.5 uA, weak inversion: Vds > 0.1 V enough
xpd1  ib   pd   vss  vss  sg13_lv_nmos w=0.3u l=0.13u    ; pd: mirror gate to vss, no current

* ---- preamp: NMOS pair, PMOS diode loads with a cross-coupled pair at 0.75 of their size
*      (load conductance gm_d - gm_c ~ gm_d / 4, gain ~8, no hysteresis since the ratio is < 1)
xm1   an   inp  tail vss  sg13_lv_nmos w=4u l=1u          ; weak inversion, Vgs ~0.2 V: works at CM 0.35 V
xm2   ap   inn  tail vss  sg13_lv_nmos w=4u l=1u
xmd1  an   an   vdda vdda sg13_lv_pmos w=2u l=2u
xmd2  ap   ap   vdda vdda sg13_lv_pmos w=2u l=2u
xmc1  an   ap   vdda vdda sg13_lv_pmos w=1.5u l=2u
xmc2  ap   an   vdda vdda sg13_lv_pmos w=1.5u l=2u
* kick-back filter: 150 fF on each preamp output (1.5 fF/um^2 * 100 um^2 + perimeter) holds ap/an while
* the latch's internal nodes swing rail to rail; tau ~ 250 kOhm * 0.17 pF ~ 40 ns << half a clock period
xcan  an   vss  cap_cmim w=10u l=10u
xcap  ap   vss  cap_cmim w=10u l=10u

* ---- StrongARM latch: inputs ap (rises when inp > inn) and an; d1 falls when inp > inn
xlt   ns   clk  vss  vss  sg13_lv_nmos w=1u l=0.13u       ; clocked tail
xl1   x1   ap   ns   vss  sg13_lv_nmos w=1u l=0.25u       ; small: its Cgd kicks ap/an; offset / preamp gain
xl2   x2   an   ns   vss  sg13_lv_nmos w=1u l=0.25u
xln1  d1   d2   x1   vss  sg13_lv_nmos w=1u l=0.13u
xln2  d2   d1   x2   vss  sg13_lv_nmos w=1u l=0.13u
xlp1  d1   d2   vdda vdda sg13_lv_pmos w=1u l=0.13u
xlp2  d2   d1   vdda vdda sg13_lv_pmos w=1u l=0.13u
xr1   d1   clk  vdda vdda sg13_lv_pmos w=0.5u l=0.13u     ; reset to vdda while clk is low
xr2   d2   clk  vdda vdda sg13_lv_pmos w=0.5u l=0.13u
xr3   x1   clk  vdda vdda sg13_lv_pmos w=0.5u l=0.13u
xr4   x2   clk  vdda vdda sg13_lv_pmos w=0.5u l=0.13u

* ---- NAND SR latch: qbi = NAND(d1, qi); qi = NAND(d2, qbi, pdb). Both d high (reset) holds.
xa1n  qbi  d1   s1   vss  sg13_lv_nmos w=0.9u l=0.13u    ; d1 and d2 see equal gate loads (latch offset)
xa2n  s1   qi   vss  vss  sg13_lv_nmos w=0.9u l=0.13u
xa1p  qbi  d1   vdda vdda sg13_lv_pmos w=0.5u l=0.13u
xa2p  qbi  qi   vdda vdda sg13_lv_pmos w=0.5u l=0.13u
xb1n  qi   d2   s2   vss  sg13_lv_nmos w=0.9u l=0.13u
xb2n  s2   qbi  s3   vss  sg13_lv_nmos w=0.9u l=0.13u
xb3n  s3   pdb  vss  vss  sg13_lv_nmos w=0.9u l=0.13u
xb1p  qi   d2   vdda vdda sg13_lv_pmos w=0.5u l=0.13u
xb2p  qi   qbi  vdda vdda sg13_lv_pmos w=0.5u l=0.13u
xb3p  qi   pdb  vdda vdda sg13_lv_pmos w=0.5u l=0.13u     ; pd: qi high, so q low

* ---- output inverters (drive ~10 fF and wire)
xoqn  q    qi   vss  vss  sg13_lv_nmos w=0.5u l=0.13u
xoqp  q    qi   vdda vdda sg13_lv_pmos w=1u   l=0.13u
xobn  qb   qbi  vss  vss  sg13_lv_nmos w=0.5u l=0.13u
xobp  qb   qbi  vdda vdda sg13_lv_pmos w=1u   l=0.13u

.ends jb_comp
