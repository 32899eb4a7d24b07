// jb_ctrl: the reset-hold state logic of the Jabot-redox clock generator (synthesisable SystemVerilog).
//
// It acts only at power-up, power-down release and TEST changes (architecture, the clock generator's
// row; review of the first landing, F1): it raises `hold` (integrator reset, DAC idle, bitstream 0) and
// keeps it high for 32 clock cycles after the last of these events. Everything that acts every cycle
// (phases, the bit, the one-cycle overrange reset) stays in transistors in blocks/jb_clkgen.sp.
//
// In the channel's transient it runs inside ngspice through d_cosim (Icarus); the ports are one input
// and one output vector, as d_cosim hands them over (the first node listed is the vector's MSB):
//   in[3] porb  power-on detector, high once vddd is up
//   in[2] pd    power-down pin, high = power down
//   in[1] test  TEST pin
//   in[0] clk   the channel clock (384 kHz); phase 1 starts at its rising edge
//   out[1] clk_en high = the logic needs the clock (the clock generator gates in[0] with it)
//   out[0] hold high = hold the integrator in reset with the DAC idle
//
// Timing: porb low or pd high resets everything at once (hold high). The release is synchronised to
// the clock's rising edge by a three-stage shift register; TEST passes through a two-stage
// synchroniser and a change of it restarts the count. hold falls at the 32nd counted rising edge,
// i.e. 35 rising edges after the release of pd or porb (3 to synchronise, 32 counted), so it changes
// only at the start of phase 1, half a cycle away from any DAC packet.
// clk_en: once the hold has ended and TEST and both stages of its synchroniser agree with the level it
// was counted for, nothing here can change until pd, the supply or TEST does, so the clock generator
// stops this logic's clock; a TEST change raises clk_en at once (a comparison without the clock) and
// the clock resumes. The first stage is in the comparison too: a TEST pulse shorter than a cycle that
// it has caught still restarts the hold (without it the clock stopped with the pulse in that stage;
// rtl/jb_ctrl_tb.sv, test_pulse_after_hold).
`timescale 1ns / 1ps
module jb_ctrl (
    input  wire [3:0] in,
    output wire [1:0] out
);
  wire porb = in[3];
  wire pd   = in[2];
  wire test = in[1];
  wire clk  = in[0];

  // asynchronous reset: supply not up yet, or powered down
  wire arst_n = porb & ~pd;

  // release synchroniser and TEST synchroniser
  reg [2:0] rs;      // rs[2] high once the release has passed three rising edges
  reg [1:0] ts;      // ts[1]: TEST, synchronised
  always @(posedge clk or negedge arst_n)
    if (!arst_n) begin
      rs <= 3'b000;
      ts <= 2'b00;
    end else begin
      rs <= {rs[1:0], 1'b1};
      ts <= {ts[0], test};
    end

  // the 32-cycle hold counter; tq is the TEST level that the running count belongs to
  reg [4:0] n;
  reg       tq;
  reg       hold;
  always @(posedge clk or negedge arst_n)
    if (!arst_n) begin
      n    <= 5'd0;
      tq   <= 1'b0;
      hold <= 1'b1;
    end else if (!rs[2] || ts[1] != tq) begin
      // synchronisers still filling, or TEST changed: (re)start the hold
      n    <= 5'd0;
      tq   <= ts[1];
      hold <= 1'b1;
    end else if (hold) begin
      n    <= n + 5'd1;
      hold <= (n != 5'd31);  // the 32nd counted edge ends the hold
    end

  assign out[0] = hold;
  assign out[1] = hold | (test != tq) | (ts[0] != tq) | (ts[1] != tq) | ~rs[2];
endmodule
