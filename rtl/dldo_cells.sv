`timescale 1ns / 1ps

// Kit cells that the control logic places by hand. Synthesis must keep each of them as it is, so
// the netlist instantiates sky130_fd_sc_hd cells; simulation runs the behaviour beside them.

// set latch: set while its input is high, cleared while clear_n is low, which takes precedence
module dldo_set_latch (
  input  logic set,
  input  logic clear_n,
  output logic q
);

`ifdef SYNTHESIS
  (* keep *) sky130_fd_sc_hd__dlrtp_1 latch (.D(1'b1), .GATE(set), .RESET_B(clear_n), .Q(q));
`else
  always_latch
    if (!clear_n) q = 1'b0;
    else if (set) q = 1'b1;
`endif

endmodule

// clock gate: the enable is held while the clock is high
module dldo_clock_gate (
  input  logic clock,
  input  logic enable,
  output logic gated
);

`ifdef SYNTHESIS
  (* keep *) sky130_fd_sc_hd__dlclkp_1 gate (.CLK(clock), .GATE(enable), .GCLK(gated));
`else
  logic held;

  always_latch
    if (!clock) held = enable;

  assign gated = clock & held;
`endif

endmodule

// Settling delay from ready to the commit. The chain is the kit's own delay buffer, so it slows
// with the datapath over process, supply and temperature; its length is set by the stock flow's
// setup check at the slow Liberty corner. The kit's dlygate4sd3 is not used: the 0.42/0.5 um hvt
// PMOS in it fails the model's parameter check at ss and leaks about 0.8 uA at 1.8 V and 70 C.
module dldo_settle_delay #(
  parameter int Stages = 6
) (
  input  logic ready,
  output logic commit
);

`ifdef SYNTHESIS
  logic [Stages:0] chain;

  assign chain[0] = ready;

  for (genvar stage = 0; stage < Stages; stage++) begin : settle
    (* keep *) sky130_fd_sc_hd__clkdlybuf4s50_1 delay_cell (.A(chain[stage]), .X(chain[stage + 1]));
  end

  assign commit = chain[Stages];
`elsif VERILATOR
  assign commit = ready;
`else
  // about 0.45 ns a stage at tt
  assign #(0.45 * Stages) commit = ready;
`endif

endmodule
