// Forswap conversion controller: sequencing, bank capture, deadline rule and encoding.
module forswap_ctrl (
  input  logic        ck,
  input  logic        en,
  input  logic [15:1] da,
  input  logic [15:1] ra,
  input  logic        ma,
  input  logic [15:1] db,
  input  logic [15:1] rb,
  input  logic        mb,
  output logic        start,
  output logic        kill,
  output logic        sela,
  output logic        odd,
  output logic [3:0]  code,
  output logic        valid,
  output logic        flash
);

  // SEQUENCING

  logic odd_fall;   // odd, copied at the falling edge
  logic odd_rise;   // odd_fall, copied at the rising edge

  always_ff @(posedge ck or negedge en)
    if (!en) begin
      odd      <= 1'b0;
      sela     <= 1'b0;
      odd_rise <= 1'b0;
    end else begin
      odd      <= ~odd;
      sela     <= odd;
      odd_rise <= odd_fall;
    end

  always_ff @(negedge ck or negedge en)
    if (!en) odd_fall <= 1'b0;
    else     odd_fall <= odd;

  // start and kill are XORs of flops clocked on opposite edges. Only one
  // input of each moves at a time, so neither output can glitch.
  assign start = odd ^ odd_fall;
  assign kill  = odd_fall ^ odd_rise;

  // BANK CAPTURE

  // Before the rising edge odd still names the channel of the conversion
  // being captured. After it the parity has flipped, so the falling-edge
  // capture selects the other way round.
  logic [15:1] s1_dec, s1_res, s1_dec_sync, s1_res_sync;
  logic [15:1] s2_dec, s2_res, s2_dec_sync, s2_res_sync;
  logic        s2_mode, s2_mode_sync;
  logic        live_sample, s1_live, s1_live_sync;

  always_ff @(posedge ck or negedge en)
    if (!en) begin
      s1_dec       <= '0;
      s1_res       <= '0;
      s1_dec_sync  <= '0;
      s1_res_sync  <= '0;
      live_sample  <= 1'b0;
      s1_live      <= 1'b0;
      s1_live_sync <= 1'b0;
    end else begin
      s1_dec       <= odd ? db : da;
      s1_res       <= odd ? rb : ra;
      s1_dec_sync  <= s1_dec;
      s1_res_sync  <= s1_res;
      live_sample  <= 1'b1;
      s1_live      <= live_sample;
      s1_live_sync <= s1_live;
    end

  always_ff @(negedge ck or negedge en)
    if (!en) begin
      s2_dec       <= '0;
      s2_res       <= '0;
      s2_mode      <= 1'b0;
      s2_dec_sync  <= '0;
      s2_res_sync  <= '0;
      s2_mode_sync <= 1'b0;
    end else begin
      s2_dec       <= odd ? da : db;
      s2_res       <= odd ? ra : rb;
      s2_mode      <= odd ? ma : mb;
      s2_dec_sync  <= s2_dec;
      s2_res_sync  <= s2_res;
      s2_mode_sync <= s2_mode;
    end

  // SEARCH DECODE

  typedef enum logic [1:0] {WALK, LOW, FOLLOW, OPPOSITE} walk_t;

  function automatic logic [3:0] search_code(
    input logic [15:1] dec_early, res_early, dec_late, res_late);
    logic [15:0] dec1, res1, dec2, res2;
    walk_t       state;
    logic        decision, fill;
    logic [3:0]  node, child, step, lo;

    dec1 = {dec_early, 1'b0};
    res1 = {res_early, 1'b0};
    dec2 = {dec_late, 1'b0};
    res2 = {res_late, 1'b0};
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

  function automatic logic [3:0] flash_code(input logic [15:1] dec_late, res_late);
    logic [16:0] level;
    logic [3:0]  count;
    logic        vote;

    level[0]  = 1'b1;
    level[16] = 1'b0;
    for (int k = 1; k <= 15; k++)
      level[k] = res_late[k] ? dec_late[k] : 1'b1;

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

  assign next_code  = s2_mode_sync ? flash_code(s2_dec_sync, s2_res_sync)
                                   : search_code(s1_dec_sync, s1_res_sync,
                                                 s2_dec_sync, s2_res_sync);
  assign next_valid = s1_live_sync;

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

  // half-cycle valid pulse, built like start
  assign valid = valid_rise ^ valid_fall;

endmodule
