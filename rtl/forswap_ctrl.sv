// Forswap conversion controller: channel parity, bank capture, deadline rule and encoding.
module forswap_ctrl (
  input  logic        ck,
  input  logic        en,
  input  logic [15:1] pa,
  input  logic [15:1] na,
  input  logic        ma,
  input  logic        rana,
  input  logic [15:1] pb,
  input  logic [15:1] nb,
  input  logic        mb,
  input  logic        ranb,
  output logic        odd,
  output logic [3:0]  code,
  output logic        valid,
  output logic        flash
);

  // CHANNEL PARITY

  always_ff @(posedge ck or negedge en)
    if (!en) odd <= 1'b0;
    else     odd <= ~odd;

  // BANK CAPTURE

  // Both samples of a conversion (the next rising edge and the deadline) read
  // the bank that odd named just before that rising edge. Falling-edge copies
  // of odd, one for each bank, hold the choice across both, and the first
  // flip-flops hold the bits inverted, so a bank line reaches them through one
  // AND-OR-invert gate within its 0.5 ns bound. Their reset reads as a full
  // bank, which the pipeline fill hides.
  logic        select_a, select_b;
  logic [15:1] bank_pos_n, bank_neg_n;
  logic        bank_mode_n, bank_ran_n;

  always_ff @(negedge ck or negedge en)
    if (!en) begin
      select_a <= 1'b1;
      select_b <= 1'b0;
    end else begin
      select_a <= ~odd;
      select_b <= odd;
    end

  assign bank_pos_n  = ~((pa & {15{select_a}}) | (pb & {15{select_b}}));
  assign bank_neg_n  = ~((na & {15{select_a}}) | (nb & {15{select_b}}));
  assign bank_mode_n = ~((ma & select_a) | (mb & select_b));
  assign bank_ran_n  = ~((rana & select_a) | (ranb & select_b));

  logic [15:1] s1_pos_n, s1_neg_n, s1_pos_sync, s1_neg_sync, s1_pos_late, s1_neg_late;
  logic [15:1] s2_pos_n, s2_neg_n, s2_pos_sync, s2_neg_sync;
  logic        s2_mode_n, s2_mode_sync, s2_ran_n, s2_ran_sync;
  logic        live_sample, s1_live, s1_live_sync, s1_live_late;   // pipeline fill after EN

  always_ff @(posedge ck or negedge en)
    if (!en) begin
      s1_pos_n     <= '0;
      s1_neg_n     <= '0;
      s1_pos_sync  <= '0;
      s1_neg_sync  <= '0;
      live_sample  <= 1'b0;
      s1_live      <= 1'b0;
      s1_live_sync <= 1'b0;
    end else begin
      s1_pos_n     <= bank_pos_n;
      s1_neg_n     <= bank_neg_n;
      s1_pos_sync  <= ~s1_pos_n;
      s1_neg_sync  <= ~s1_neg_n;
      live_sample  <= 1'b1;
      s1_live      <= live_sample;
      s1_live_sync <= s1_live;
    end

  always_ff @(negedge ck or negedge en)
    if (!en) begin
      s2_pos_n     <= '0;
      s2_neg_n     <= '0;
      s2_mode_n    <= 1'b0;
      s2_ran_n     <= 1'b0;
      s2_pos_sync  <= '0;
      s2_neg_sync  <= '0;
      s2_mode_sync <= 1'b0;
      s2_ran_sync  <= 1'b0;
    end else begin
      s2_pos_n     <= bank_pos_n;
      s2_neg_n     <= bank_neg_n;
      s2_mode_n    <= bank_mode_n;
      s2_ran_n     <= bank_ran_n;
      s2_pos_sync  <= ~s2_pos_n;
      s2_neg_sync  <= ~s2_neg_n;
      s2_mode_sync <= ~s2_mode_n;
      s2_ran_sync  <= ~s2_ran_n;
    end

  // The rising-edge sample moves to the falling edge, so that both samples
  // of a conversion stay still for a whole cycle ahead of the decode register.
  always_ff @(negedge ck or negedge en)
    if (!en) begin
      s1_pos_late  <= '0;
      s1_neg_late  <= '0;
      s1_live_late <= 1'b0;
    end else begin
      s1_pos_late  <= s1_pos_sync;
      s1_neg_late  <= s1_neg_sync;
      s1_live_late <= s1_live_sync;
    end

  // A comparator is resolved once either of its bank flags is set, and the
  // high flag is its decision.
  logic [15:1] dec_early, res_early, dec_late, res_late;

  assign dec_early = s1_pos_late;
  assign res_early = s1_pos_late | s1_neg_late;
  assign dec_late  = s2_pos_sync;
  assign res_late  = s2_pos_sync | s2_neg_sync;

  // SEARCH DECODE

  typedef enum logic [1:0] {WALK, LOW, FOLLOW, OPPOSITE} walk_t;

  function automatic logic [3:0] search_code(
    input logic [15:1] dec_s1, res_s1, dec_s2, res_s2);
    logic [15:0] dec1, res1, dec2, res2;
    walk_t       state;
    logic        decision, fill;
    logic [3:0]  node, child, step, lo;

    dec1 = {dec_s1, 1'b0};
    res1 = {res_s1, 1'b0};
    dec2 = {dec_s2, 1'b0};
    res2 = {res_s2, 1'b0};
    state = WALK;
    fill  = 1'b0;
    node  = 4'd8;
    step  = 4'd4;
    lo    = 4'd0;
    child = 4'd8;

    for (int level = 0; level < 4; level++) begin
      decision = 1'b0;
      case (state)
        WALK:
          if (res1[node]) begin
            decision = dec1[node];
          end else if (!res2[node]) begin
            // slow comparator still open, taken high with the rest of the path low
            decision = 1'b1;
            state    = LOW;
          end else begin
            decision = dec2[node];
            child    = decision ? node + step : node - step;
            if (res2[child]) begin
              state = FOLLOW;
              fill  = dec2[child];
            end else begin
              state = OPPOSITE;
              fill  = ~decision;
            end
          end
        LOW:      decision = 1'b0;
        FOLLOW:   decision = res2[node] ? dec2[node] : fill;
        OPPOSITE: decision = fill;
        default:  decision = 1'b0;
      endcase

      if (decision) lo = node;
      node = decision ? node + step : node - step;
      step = step >> 1;
    end
    return lo;
  endfunction

  // FLASH DECODE

  function automatic logic [3:0] flash_code(input logic [15:1] dec_s2, res_s2);
    logic [16:0] level;
    logic [3:0]  count;
    logic        vote;

    level[0]  = 1'b1;
    level[16] = 1'b0;
    for (int k = 1; k <= 15; k++)
      level[k] = res_s2[k] ? dec_s2[k] : 1'b1;

    count = 4'd0;
    for (int k = 1; k <= 15; k++) begin
      vote  = (level[k-1] & level[k]) | (level[k] & level[k+1]) | (level[k-1] & level[k+1]);
      count = count + {3'd0, vote};
    end
    return count;
  endfunction

  // DECODE REGISTER

  logic [3:0] next_code, decoded_code;
  logic       next_valid, decoded_valid, decoded_flash;

  assign next_code  = s2_mode_sync ? flash_code(dec_late, res_late)
                                   : search_code(dec_early, res_early, dec_late, res_late);

  // A conversion that never got its GO leaves RAN clear, so it shows as a
  // missing VALID rather than as the stale code of its bank.
  assign next_valid = s1_live_late & s2_ran_sync;

  // The decode gets a whole cycle, from the deadline sample to the next
  // falling edge, because half a cycle is too little in the slow Liberty.
  // CODE therefore shows four cycles after its sampling edge.
  always_ff @(negedge ck or negedge en)
    if (!en) begin
      decoded_code  <= 4'd0;
      decoded_valid <= 1'b0;
      decoded_flash <= 1'b0;
    end else begin
      decoded_code  <= next_code;
      decoded_valid <= next_valid;
      decoded_flash <= s2_mode_sync;
    end

  // OUTPUT REGISTERS

  logic valid_rise, valid_fall;

  always_ff @(posedge ck or negedge en)
    if (!en) begin
      code       <= 4'd0;
      flash      <= 1'b0;
      valid_rise <= 1'b0;
    end else begin
      code       <= decoded_code;
      flash      <= decoded_flash;
      valid_rise <= valid_rise ^ decoded_valid;
    end

  always_ff @(negedge ck or negedge en)
    if (!en) valid_fall <= 1'b0;
    else     valid_fall <= valid_rise;

  // Half-cycle VALID pulse as the XOR of flops on opposite edges. Only one
  // input moves at a time, so it cannot glitch.
  assign valid = valid_rise ^ valid_fall;

endmodule
