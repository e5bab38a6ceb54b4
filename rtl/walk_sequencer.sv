// Slice-walk production test: each tester strobe enables one segment of one path in one
// quadrant and parks every other segment of both paths, so a CW tone measures all 32 segment
// weights in turn. Out of walk mode the pin codes pass straight to the routers. Entering walk
// mode parks everything until the first strobe, which starts step 0 (path 1, segment 1, I+);
// path 1's four segments of a quadrant take consecutive steps, and after step 31 every segment
// stays parked until walk or resetn falls.
`timescale 1ns / 1ps

module walk_sequencer (
    input  logic       strobe,
    input  logic       resetn,
    input  logic       walk,
    input  logic [7:0] p1_q,
    input  logic [7:0] p2_q,
    input  logic [3:0] p1_park,
    input  logic [3:0] p2_park,
    output logic [7:0] r1_q,
    output logic [7:0] r2_q,
    output logic [3:0] r1_park,
    output logic [3:0] r2_park,
    output logic       walk_tia
);

  localparam logic [5:0] IDLE = 6'd0;
  localparam logic [5:0] DONE = 6'd33;

  // The walk pin clears the count as well as resetn does, so every entry into walk mode
  // starts from step 0. Both are static tester pins, never toggled near a strobe edge.
  logic       clear_n;
  logic [5:0] count;

  assign clear_n = resetn & walk;

  always_ff @(posedge strobe or negedge clear_n) begin
    if (!clear_n) count <= IDLE;
    else if (count != DONE) count <= count + 6'd1;
  end

  // step decode
  logic       stepping;
  logic [4:0] step;
  logic       path;
  logic [1:0] quadrant;
  logic [1:0] segment;

  assign stepping = (count != IDLE) && (count != DONE);
  assign step     = 5'(count - 6'd1);
  assign path     = step[4];
  assign quadrant = step[3:2];
  assign segment  = step[1:0];

  always_comb begin
    if (!walk) begin
      r1_q    = p1_q;
      r2_q    = p2_q;
      r1_park = p1_park;
      r2_park = p2_park;
    end else begin
      r1_q    = '0;
      r2_q    = '0;
      r1_park = '1;
      r2_park = '1;
      if (stepping) begin
        if (path) begin
          r2_q[2*segment +: 2] = quadrant;
          r2_park[segment]     = 1'b0;
        end else begin
          r1_q[2*segment +: 2] = quadrant;
          r1_park[segment]     = 1'b0;
        end
      end
    end
  end

  assign walk_tia = walk;

endmodule
