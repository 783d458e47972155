// Reset test of forswap_ctrl with unknown and random inputs under EN low.
`timescale 1ps/1ps
module ctrl_reset;

  localparam int HALF = 2000;

  logic        ck, en, ma, mb, rana, ranb;
  logic [15:1] pa, na, pb, nb;
  logic        odd, valid, flash;
  logic [3:0]  code;

  int unknown_outputs = 0;
  int checks = 0;
  int seed = 11;

  forswap_ctrl dut (
    .ck(ck), .en(en), .pa(pa), .na(na), .ma(ma), .rana(rana), .pb(pb), .nb(nb), .mb(mb), .ranb(ranb),
    .odd(odd), .code(code), .valid(valid), .flash(flash)
  );

  // CHECKS

  task automatic sample_outputs();
    logic [6:0] outputs;
    outputs = {odd, code, valid, flash};
    checks++;
    for (int i = 0; i < 7; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown_outputs++;
  endtask

  task automatic drive_unknown();
    {ma, mb, rana, ranb} = 4'bxxxx;
    {pa, na, pb, nb} = 'x;
  endtask

  task automatic drive_random();
    ma = $random(seed);
    mb = $random(seed);
    rana = $random(seed);
    ranb = $random(seed);
    pa = $random(seed);
    na = $random(seed);
    pb = $random(seed);
    nb = $random(seed);
  endtask

  // Under reset the clock itself is X or random, since the gate is only assumed.
  task automatic hold_reset(int cycles);
    for (int i = 0; i < 2 * cycles; i++) begin
      #(HALF / 2);
      ck = (i % 3 == 0) ? 1'bx : 1'($random(seed));
      if (i % 2) drive_unknown(); else drive_random();
      #(HALF / 2);
      sample_outputs();
    end
    ck = 1'b0;
    #(HALF);
  endtask

  task automatic run_clock(int cycles);
    for (int i = 0; i < 2 * cycles; i++) begin
      #(HALF / 2);
      drive_random();
      #(HALF / 2);
      ck = ~ck;
      #1;
      sample_outputs();
    end
  endtask

  // SEQUENCE

  initial begin
    // EN starts unknown, so its fall is an edge the flops see
    ck = 1'bx;
    en = 1'bx;
    drive_unknown();
    #10;
    en = 1'b0;
    #100;
    sample_outputs();

    hold_reset(4);
    en = 1'b1;
    #1;
    sample_outputs();
    run_clock(20);

    en = 1'b0;
    #1;
    sample_outputs();
    hold_reset(3);
    en = 1'b1;
    run_clock(12);

    $display("checks %0d", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

endmodule
