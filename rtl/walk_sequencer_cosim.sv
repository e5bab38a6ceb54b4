// walk_sequencer for XSPICE d_cosim, one input vector and one output vector
`timescale 1ns / 1ps

module walk_sequencer_cosim (
    input  logic [26:0] pins,
    output logic [24:0] codes
);

  logic       strobe;
  logic       resetn;
  logic       walk;
  logic [7:0] p1_q;
  logic [7:0] p2_q;
  logic [3:0] p1_park;
  logic [3:0] p2_park;
  logic [7:0] r1_q;
  logic [7:0] r2_q;
  logic [3:0] r1_park;
  logic [3:0] r2_park;
  logic       walk_tia;

  // d_cosim hands over element 0 of a vector as its most significant bit, so the netlist lists
  // each field from its top bit down, in the order of these concatenations.
  assign {strobe, resetn, walk, p1_q, p2_q, p1_park, p2_park} = pins;
  assign codes = {walk_tia, r1_q, r2_q, r1_park, r2_park};

  walk_sequencer sequencer (
      .strobe  (strobe),
      .resetn  (resetn),
      .walk    (walk),
      .p1_q    (p1_q),
      .p2_q    (p2_q),
      .p1_park (p1_park),
      .p2_park (p2_park),
      .r1_q    (r1_q),
      .r2_q    (r2_q),
      .r1_park (r1_park),
      .r2_park (r2_park),
      .walk_tia(walk_tia)
  );

endmodule
