// Gate-level replay of ctrl_bench's activity table on the routed controller, dumping its activity.
`timescale 1ps/1fs
module ctrl_activity;

  localparam real STEP = 0.01;   // ps between lines of one time step

  logic        ck, en, ma, mb, rana, ranb;
  logic [15:1] pa, na, pb, nb;
  logic        odd, valid, flash;
  logic [3:0]  code;

  forswap_ctrl dut (
    .ck(ck), .en(en), .pa(pa), .na(na), .ma(ma), .rana(rana), .pb(pb), .nb(nb), .mb(mb), .ranb(ranb),
    .odd(odd), .code(code), .valid(valid), .flash(flash)
  );

  string table_file, dump_file;
  int    stimulus, status, lines, mismatches;
  longint at;
  real   last;
  int    ck_in, en_in, ma_in, rana_in, mb_in, ranb_in, odd_rtl, valid_rtl, flash_rtl;
  int    pa_in, na_in, pb_in, nb_in, code_rtl;
  logic [6:0] expected;            // the RTL's outputs for the line applied last

  // Each line's outputs are compared just ahead of the next line, when the
  // netlist has settled.
  task automatic compare();
    if ({odd, code, valid, flash} !== expected) begin
      mismatches++;
      if (mismatches <= 10)
        $display("mismatch before %0d ps: netlist odd %b code %h valid %b flash %b, RTL %b %h %b %b", at, odd, code,
                 valid, flash, expected[6], expected[5:2], expected[1], expected[0]);
    end
  endtask

  initial begin
    if (!$value$plusargs("table=%s", table_file)) $fatal(1, "no +table=FILE");
    if (!$value$plusargs("dump=%s", dump_file)) $fatal(1, "no +dump=FILE");
    stimulus = $fopen(table_file, "r");
    if (stimulus == 0) $fatal(1, "cannot open %s", table_file);

    // RESET
    ck = 1'b0;
    en = 1'b0;
    {pa, na, pb, nb, ma, mb, rana, ranb} = '0;
    #1000;

    // REPLAY
    // The dump starts with the first line, at 0 ps of the table.
    $dumpfile(dump_file);
    lines = 0;
    mismatches = 0;
    last = -1.0;
    while (!$feof(stimulus)) begin
      status = $fscanf(stimulus, "%d %d %d %h %h %d %d %h %h %d %d %d %h %d %d\n", at, ck_in, en_in, pa_in, na_in, ma_in,
                       rana_in, pb_in, nb_in, mb_in, ranb_in, odd_rtl, code_rtl, valid_rtl, flash_rtl);
      if (status != 15) begin
        if (!$feof(stimulus)) $fatal(1, "%s: line %0d is not 15 fields", table_file, lines + 1);
        break;
      end
      if (lines == 0) $dumpvars(0, dut);
      else begin
        #((at > last ? at - last : STEP) - STEP / 2);
        compare();
        #(STEP / 2);
      end
      last = at > last ? at : last + STEP;
      {ck, en, ma, rana, mb, ranb} = {ck_in[0], en_in[0], ma_in[0], rana_in[0], mb_in[0], ranb_in[0]};
      {pa, na, pb, nb} = {pa_in[14:0], na_in[14:0], pb_in[14:0], nb_in[14:0]};
      expected = {odd_rtl[0], code_rtl[3:0], valid_rtl[0], flash_rtl[0]};
      lines++;
    end
    #(STEP / 2);
    compare();
    $dumpflush;
    $display("lines %0d", lines);
    $display("mismatches = %0d", mismatches);
    $finish(0);
  end

endmodule
