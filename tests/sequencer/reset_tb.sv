// Reset test of walk_sequencer: no output may be x or z while resetn is held or after it
`timescale 1ns / 1ps

module reset_tb;

  logic       strobe = 1'b0;
  logic       resetn = 1'b1;
  logic       walk = 1'b1;
  logic [7:0] p1_q = '0;
  logic [7:0] p2_q = '0;
  logic [3:0] p1_park = '0;
  logic [3:0] p2_park = '0;
  logic [7:0] r1_q;
  logic [7:0] r2_q;
  logic [3:0] r1_park;
  logic [3:0] r2_park;
  logic       walk_tia;

  walk_sequencer dut (.*);

  int unknown = 0;
  int states = 0;

  function automatic int unknown_bits(input logic [30:0] bits);
    int count = 0;
    for (int index = 0; index < 31; index++)
      if (bits[index] !== 1'b0 && bits[index] !== 1'b1) count++;
    return count;
  endfunction

  task automatic check(input string label);
    int count;
    #10;
    // An `if` on an unknown count is taken as false, which parks every segment and hides the
    // unknown from the outputs, so the count's own bits are counted with them.
    count = unknown_bits({r1_q, r2_q, r1_park, r2_park, walk_tia, dut.count});
    if (count != 0) $display("%s: %0d unknown bits", label, count);
    unknown += count;
    states++;
  endtask

  task automatic set_pins(input logic [7:0] code1, input logic [7:0] code2,
                          input logic [3:0] park1, input logic [3:0] park2);
    p1_q = code1;
    p2_q = code2;
    p1_park = park1;
    p2_park = park2;
  endtask

  task automatic pulse_strobe;
    #20 strobe = 1'b1;
    #50 strobe = 1'b0;
  endtask

  initial begin
    // The count powers up unknown, and walk mode is requested before any reset.
    #10 resetn = 1'b0;

    // held in reset
    check("walk, pins low, in reset");
    set_pins(8'hFF, 8'hFF, 4'hF, 4'hF);
    check("walk, pins high, in reset");
    pulse_strobe();
    check("walk, strobe in reset");
    walk = 1'b0;
    set_pins(8'hA5, 8'h3C, 4'h6, 4'h9);
    check("normal, mixed pins, in reset");
    walk = 1'b1;
    check("walk again, mixed pins, in reset");

    // released
    resetn = 1'b1;
    check("walk, idle after reset");
    pulse_strobe();
    check("walk, first step after reset");
    walk = 1'b0;
    set_pins(8'h00, 8'hFF, 4'h0, 4'hF);
    check("normal after reset");

    $display("reset test: %0d states, 25 output bits and 6 count bits each", states);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
