* channel_parts.inc: the kit and the circuit, shared by the transient benches around the whole channel
* (channel, transfer, zero, supply, testmode, modes), each of which includes it once, before the rig.
* The kit lines name the typical corner for a deck run by hand; signoff replaces them with the corner's
* libraries and the blocks with its own copies of the cells. The deck sets vdd and vddd.
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include blocks/jb_bias.sp
.include blocks/jb_pstat.sp
.include blocks/jb_inswitch.sp
.include blocks/jb_rtest.sp
.include blocks/jb_integ.sp
.include blocks/jb_comp.sp
.include blocks/jb_cdac.sp
.include blocks/jb_clkgen.sp
.include top/jb_channel.sp
.include benches/ctrl.inc
.include tests/cases/electrode.sp
