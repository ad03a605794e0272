// Reset test of the lazmdac controller: no output may be unknown after pd.
`timescale 1ns/1ps

module lazmdac_reset_tb;

  logic        clk4x   = 1'b0;
  logic        pd      = 1'b0;
  logic        mode    = 1'b0;
  logic        sync    = 1'b0;
  logic        cmp_hi  = 1'b0;
  logic        cmp_lo  = 1'b0;
  logic        settled = 1'b0;
  logic        sweep   = 1'b0;
  logic [1:0]  nibble  = 2'd0;
  logic        ph1;
  logic        cal;
  logic        pol;
  logic        strobe;
  logic        en;
  logic        msel;
  logic [14:0] therm;
  logic [1:0]  d;
  logic [3:0]  code;
  logic        done;
  logic [15:0] obs;
  logic [31:0] packed_out;

  lazmdac_ctrl dut (.*);

  lazmdac_cosim wrapper (
    .in  ({sync, clk4x, pd, mode, cmp_hi, cmp_lo, settled, sweep, nibble}),
    .out (packed_out)
  );

  int passed = 0;
  int failed = 0;

  function automatic bit unknown_outputs;
    return (^{ph1, cal, pol, strobe, en, msel, therm, d, code, done, obs, packed_out}) === 1'bx;
  endfunction

  task automatic check_known(input string where);
    if (unknown_outputs()) begin
      failed++;
      $display("unknown output %s: ph1 %b cal %b pol %b strobe %b en %b msel %b therm %b d %b code %b done %b obs %b out %b",
               where, ph1, cal, pol, strobe, en, msel, therm, d, code, done, obs, packed_out);
    end else begin
      passed++;
    end
  endtask

  task automatic tick;
    #3.125 clk4x = 1'b1;
    #3.125 clk4x = 1'b0;
  endtask

  initial begin
    // The check must see the unknown state before pd, or it proves nothing
    #1;
    if (unknown_outputs()) begin
      passed++;
    end else begin
      failed++;
      $display("outputs known before pd: the check cannot see an unknown");
    end

    // Asynchronous reset with no clock edge
    pd = 1'b1;
    #0.1;
    check_known("right after pd rose");
    if ({ph1, cal, pol, strobe, en, msel, therm, d, code, done, obs} !== {6'b0, 15'd0, 2'b01, 4'd0, 1'b0, 16'd0}) begin
      failed++;
      $display("outputs not at their reset values");
    end else begin
      passed++;
    end

    // Every input combination while powered down, with the clock running
    for (int pattern = 0; pattern < 128; pattern++) begin
      {mode, cmp_hi, cmp_lo, settled, sweep, nibble} = 7'(pattern);
      tick();
      check_known($sformatf("in power-down, input pattern %0d", pattern));
    end

    // Release and run known inputs through wake and search
    {mode, cmp_hi, cmp_lo, settled, sweep, nibble} = 7'b0;
    pd = 1'b0;
    repeat (400) begin
      tick();
      check_known("after release");
    end

    if (failed != 0)
      $fatal(1, "reset test failed");
    $finish(0);
  end

  final
    $display("%0d passed, %0d failed", passed, failed);

endmodule
