* ctrl.inc: builds the clock generator's state logic for d_cosim before the analysis starts.
* rtl/jb_ctrl.sv is compiled by Icarus into jb_ctrl.vvp in the run's own folder (the name that
* blocks/jb_clkgen.sp loads); a failed compile leaves no jb_ctrl.vvp, and d_cosim then stops the run.
* Every deck that includes top/jb_channel.sp includes this file right after it.
.control
shell rm -f jb_ctrl.vvp
shell iverilog -g2012 -o jb_ctrl.vvp $ROOT/rtl/jb_ctrl.sv
.endc
