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

  // Before the rising edge odd still names the channel of the conversion
  // being captured. After it the parity has flipped, so the falling-edge
  // capture selects the other way round.
  logic [15:1] s1_pos, s1_neg, s1_pos_sync, s1_neg_sync;
  logic [15:1] s2_pos, s2_neg, s2_pos_sync, s2_neg_sync;
  logic        s2_mode, s2_mode_sync, s2_ran, s2_ran_sync;
  logic        live_sample, s1_live, s1_live_sync;   // pipeline fill after EN

  always_ff @(posedge ck or negedge en)
    if (!en) begin
      s1_pos       <= '0;
      s1_neg       <= '0;
      s1_pos_sync  <= '0;
      s1_neg_sync  <= '0;
      live_sample  <= 1'b0;
      s1_live      <= 1'b0;
      s1_live_sync <= 1'b0;
    end else begin
      s1_pos       <= odd ? pb : pa;
      s1_neg       <= odd ? nb : na;
      s1_pos_sync  <= s1_pos;
      s1_neg_sync  <= s1_neg;
      live_sample  <= 1'b1;
      s1_live      <= live_sample;
      s1_live_sync <= s1_live;
    end

  always_ff @(negedge ck or negedge en)
    if (!en) begin
      s2_pos       <= '0;
      s2_neg       <= '0;
      s2_mode      <= 1'b0;
      s2_ran       <= 1'b0;
      s2_pos_sync  <= '0;
      s2_neg_sync  <= '0;
      s2_mode_sync <= 1'b0;
      s2_ran_sync  <= 1'b0;
    end else begin
      s2_pos       <= odd ? pa : pb;
      s2_neg       <= odd ? na : nb;
      s2_mode      <= odd ? ma : mb;
      s2_ran       <= odd ? rana : ranb;
      s2_pos_sync  <= s2_pos;
      s2_neg_sync  <= s2_neg;
      s2_mode_sync <= s2_mode;
      s2_ran_sync  <= s2_ran;
    end

  // A comparator is resolved once either of its bank flags is set, and the
  // high flag is its decision.
  logic [15:1] dec_early, res_early, dec_late, res_late;

  assign dec_early = s1_pos_sync;
  assign res_early = s1_pos_sync | s1_neg_sync;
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

  // OUTPUT REGISTERS

  logic [3:0] next_code;
  logic       next_valid;
  logic       valid_rise, valid_fall;

  assign next_code  = s2_mode_sync ? flash_code(dec_late, res_late)
                                   : search_code(dec_early, res_early, dec_late, res_late);

  // A conversion that never got its GO leaves RAN clear, so it shows as a
  // missing VALID rather than as the stale code of its bank.
  assign next_valid = s1_live_sync & s2_ran_sync;

  always_ff @(posedge ck or negedge en)
    if (!en) begin
      code       <= 4'd0;
      flash      <= 1'b0;
      valid_rise <= 1'b0;
    end else begin
      code       <= next_code;
      flash      <= s2_mode_sync;
      valid_rise <= valid_rise ^ next_valid;
    end

  always_ff @(negedge ck or negedge en)
    if (!en) valid_fall <= 1'b0;
    else     valid_fall <= valid_rise;

  // Half-cycle VALID pulse as the XOR of flops on opposite edges. Only one
  // input moves at a time, so it cannot glitch.
  assign valid = valid_rise ^ valid_fall;

endmodule
