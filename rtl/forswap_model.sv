// Real-number model of Forswap around its own controller, with every parameter read from a file.
`timescale 1ns/1fs
module forswap_model;

  localparam int MAX_CONVERSIONS = 4200;
  localparam int LATENCY = 4;
  localparam int CHANNEL_A = 0;
  localparam int CHANNEL_B = 1;
  localparam real NEVER = 1.0e9;   // ns, a decision that never comes

  // PARAMETERS
  // Times in ns, voltages in V. Each is given in the file, and a missing one stops the run.
  real period, first_edge;         // CLK pin rising edges
  real amplitude, frequency, delay;  // input sine, differential peak, GHz, start in ns
  int  conversions;
  real gain [0:1];                 // held differential over input, channel A and B
  real pedestal [0:1];             // held differential at zero input
  real tap [1:15];                 // ladder taps
  real offset [0:1][1:15];         // comparator offset, input-referred, search
  real kick [1:15];                // threshold in a flash less that in a search, both channels
  real t0 [0:1][1:15];             // decision time at large overdrive
  real tau [0:1][1:15];            // regeneration time constant
  real v1 [0:1][1:15];             // overdrive where the logarithm starts
  real clock_delay;                // CLK pin to the local CK
  real start_delay;                // CK to GO, array idle
  real fire_search;                // GO to fire line 8
  real fire_flash;                 // GO to the other fire lines of a flash
  real gate_delay;                 // decision to the child's fire line
  real done_search;                // leaf decision to DONE
  real done_flash;                 // last flash decision to DONE
  real go_fall;                    // DONE or kill to GO falling
  real bank_close;                 // GO falling to the bank gate closed
  real bank_delay;                 // decision to its bank flag
  real idle_delay;                 // GO falling to IDLE
  real restart_delay;              // GO falling to the GO of a start that waits

  string parameter_file, result_file;
  localparam int NAMES = 30;
  int    found [0:NAMES-1];
  string names [0:NAMES-1];

  function automatic int name_id(input string name);
    for (int i = 0; i < NAMES; i++)
      if (names[i] == name) return i;
    return -1;
  endfunction

  task automatic need(input string name, input int count);
    int id;
    id = name_id(name);
    if (id < 0 || found[id] != count)
      $fatal(1, "parameter %s: %0d values, %0d needed", name, id < 0 ? 0 : found[id], count);
  endtask

  task automatic read_parameters();
    int    fd, index, status;
    string name;
    real   value;

    names[0] = "period";
    names[1] = "first_edge";
    names[2] = "amplitude";
    names[3] = "conversions";
    names[4] = "frequency";
    names[5] = "gain";
    names[6] = "pedestal";
    names[7] = "tap";
    names[8] = "offset_a";
    names[9] = "offset_b";
    names[10] = "kick";
    names[11] = "t0_a";
    names[12] = "tau_a";
    names[13] = "v1_a";
    names[14] = "clock_delay";
    names[15] = "start_delay";
    names[16] = "fire_search";
    names[17] = "fire_flash";
    names[18] = "gate_delay";
    names[19] = "done_search";
    names[20] = "done_flash";
    names[21] = "go_fall";
    names[22] = "bank_close";
    names[23] = "bank_delay";
    names[24] = "idle_delay";
    names[25] = "restart_delay";
    names[26] = "delay";
    names[27] = "t0_b";
    names[28] = "tau_b";
    names[29] = "v1_b";
    for (int i = 0; i < NAMES; i++) found[i] = 0;
    if (!$value$plusargs("params=%s", parameter_file)) $fatal(1, "no +params=FILE");
    if (!$value$plusargs("results=%s", result_file)) $fatal(1, "no +results=FILE");
    fd = $fopen(parameter_file, "r");
    if (fd == 0) $fatal(1, "cannot open %s", parameter_file);
    while (!$feof(fd)) begin
      status = $fscanf(fd, "%s %d %f\n", name, index, value);
      if (status != 3) begin
        if (!$feof(fd)) $fatal(1, "%s: a line is not NAME INDEX VALUE", parameter_file);
        break;
      end
      if (name_id(name) < 0) $fatal(1, "%s: unknown parameter %s", parameter_file, name);
      found[name_id(name)]++;
      if (name == "period") period = value;
      else if (name == "first_edge") first_edge = value;
      else if (name == "amplitude") amplitude = value;
      else if (name == "conversions") conversions = int'(value);
      else if (name == "frequency") frequency = value;
      else if (name == "delay") delay = value;
      else if (name == "gain") gain[index] = value;
      else if (name == "pedestal") pedestal[index] = value;
      else if (name == "tap") tap[index] = value;
      else if (name == "offset_a") offset[CHANNEL_A][index] = value;
      else if (name == "offset_b") offset[CHANNEL_B][index] = value;
      else if (name == "kick") kick[index] = value;
      else if (name == "t0_a") t0[CHANNEL_A][index] = value;
      else if (name == "tau_a") tau[CHANNEL_A][index] = value;
      else if (name == "v1_a") v1[CHANNEL_A][index] = value;
      else if (name == "t0_b") t0[CHANNEL_B][index] = value;
      else if (name == "tau_b") tau[CHANNEL_B][index] = value;
      else if (name == "v1_b") v1[CHANNEL_B][index] = value;
      else if (name == "clock_delay") clock_delay = value;
      else if (name == "start_delay") start_delay = value;
      else if (name == "fire_search") fire_search = value;
      else if (name == "fire_flash") fire_flash = value;
      else if (name == "gate_delay") gate_delay = value;
      else if (name == "done_search") done_search = value;
      else if (name == "done_flash") done_flash = value;
      else if (name == "go_fall") go_fall = value;
      else if (name == "bank_close") bank_close = value;
      else if (name == "bank_delay") bank_delay = value;
      else if (name == "idle_delay") idle_delay = value;
      else if (name == "restart_delay") restart_delay = value;
    end
    $fclose(fd);

    need("period", 1);        need("first_edge", 1);   need("amplitude", 1);
    need("conversions", 1);   need("frequency", 1);    need("delay", 1);
    need("gain", 2);          need("pedestal", 2);     need("tap", 15);
    need("offset_a", 15);     need("offset_b", 15);    need("kick", 15);
    need("t0_a", 15);         need("tau_a", 15);       need("v1_a", 15);
    need("t0_b", 15);         need("tau_b", 15);       need("v1_b", 15);
    need("clock_delay", 1);   need("start_delay", 1);  need("fire_search", 1);
    need("fire_flash", 1);    need("gate_delay", 1);   need("done_search", 1);
    need("done_flash", 1);    need("go_fall", 1);      need("bank_close", 1);
    need("bank_delay", 1);    need("idle_delay", 1);   need("restart_delay", 1);
    if (conversions + LATENCY + 2 > MAX_CONVERSIONS) $fatal(1, "%0d conversions is too many", conversions);
  endtask

  // COMPARATOR
  function automatic real threshold(input int channel, input int k, input bit in_flash);
    return tap[k] - tap[16 - k] + offset[channel][k] + (in_flash ? kick[k] : 0.0);
  endfunction

  // t = t0 + tau ln(v1 / |dv|) below v1, t0 above it; exactly on the threshold it never decides
  function automatic real decision_time(input int channel, input int k, input real overdrive);
    real size;
    size = overdrive < 0.0 ? -overdrive : overdrive;
    if (size == 0.0) return NEVER;
    if (size >= v1[channel][k]) return t0[channel][k];
    return t0[channel][k] + tau[channel][k] * $ln(v1[channel][k] / size);
  endfunction

  // CONVERSION LOOP
  // Conversion n samples at edge n (n from 1). Edge 1 after EN converts on channel B.
  real edge_pin   [1:MAX_CONVERSIONS];
  real edge_rise  [1:MAX_CONVERSIONS];
  real edge_fall  [1:MAX_CONVERSIONS];
  real input_v    [1:MAX_CONVERSIONS];
  real held       [1:MAX_CONVERSIONS];
  bit  ran        [1:MAX_CONVERSIONS];
  bit  is_flash   [1:MAX_CONVERSIONS];
  bit  killed     [1:MAX_CONVERSIONS];
  real go_on      [1:MAX_CONVERSIONS];
  real go_off     [1:MAX_CONVERSIONS];
  real done_at    [1:MAX_CONVERSIONS];
  real idle_at    [1:MAX_CONVERSIONS];
  real stored_at  [1:MAX_CONVERSIONS][1:15];   // bank flag set, NEVER if not stored
  bit  decision   [1:MAX_CONVERSIONS][1:15];

  function automatic int channel_of(input int n);
    return (n % 2 == 1) ? CHANNEL_B : CHANNEL_A;
  endfunction

  task automatic convert(input int n);
    int  channel, k, step;
    real fired, resolved, close, last, limit, d;
    bit  stopped;

    channel = channel_of(n);
    held[n] = gain[channel] * input_v[n] + pedestal[channel];
    for (int j = 1; j <= 15; j++) begin
      stored_at[n][j] = NEVER;
      decision[n][j] = 1'b0;
    end

    // Mode and start: the array is busy at the edge while the last conversion has not reached
    // IDLE or is still waiting for its GO.
    is_flash[n] = n > 1 && (idle_at[n-1] > edge_rise[n] || go_on[n-1] > edge_rise[n]);
    go_on[n] = edge_rise[n] + start_delay;
    if (n > 1 && go_off[n-1] + restart_delay > go_on[n]) go_on[n] = go_off[n-1] + restart_delay;

    // A start still waiting at the next edge gives way to it and never runs. The last edge
    // simulated has none after it.
    ran[n] = n == conversions + LATENCY + 2 || go_on[n] < edge_rise[n+1];
    if (!ran[n]) begin
      go_off[n] = n > 1 ? go_off[n-1] : 0.0;
      idle_at[n] = n > 1 ? idle_at[n-1] : 0.0;
      go_on[n] = n > 1 ? go_on[n-1] : 0.0;
      done_at[n] = NEVER;
      killed[n] = 1'b0;
      return;
    end

    // The kill at the falling edge after the next rising edge ends a conversion still running.
    limit = edge_fall[n+1];
    done_at[n] = NEVER;
    if (is_flash[n]) begin
      last = 0.0;
      for (int j = 1; j <= 15; j++) begin
        fired = go_on[n] + (j == 8 ? fire_search : fire_flash);
        resolved = fired + decision_time(channel, j, held[n] - threshold(channel, j, 1'b1));
        decision[n][j] = held[n] > threshold(channel, j, 1'b1);
        stored_at[n][j] = resolved + bank_delay;
        if (resolved > last) last = resolved;
      end
      if (last + done_flash < limit) done_at[n] = last + done_flash;
    end else begin
      k = 8;
      step = 4;
      fired = go_on[n] + fire_search;
      stopped = 1'b0;
      while (!stopped) begin
        resolved = fired + decision_time(channel, k, held[n] - threshold(channel, k, 1'b0));
        if (resolved >= limit) stopped = 1'b1;
        else begin
          d = held[n] - threshold(channel, k, 1'b0);
          decision[n][k] = d > 0.0;
          stored_at[n][k] = resolved + bank_delay;
          if (step == 0) begin
            done_at[n] = resolved + done_search;
            stopped = 1'b1;
          end else begin
            k = decision[n][k] ? k + step : k - step;
            step = step / 2;
            fired = resolved + gate_delay;
          end
        end
      end
      if (done_at[n] >= limit) done_at[n] = NEVER;
    end

    // The kill is given the DONE path's delay to GO falling. Its own path has one gate more and
    // is not measured by the loop bench.
    killed[n] = done_at[n] == NEVER;
    go_off[n] = killed[n] ? limit + go_fall : done_at[n] + go_fall;
    close = go_off[n] + bank_close;
    for (int j = 1; j <= 15; j++)
      if (stored_at[n][j] > close) stored_at[n][j] = NEVER;
    idle_at[n] = go_off[n] + idle_delay;
  endtask

  // BANKS AS THE CONTROLLER SEES THEM
  // A bank is clear from the arming of a start on its channel until that start's GO, then holds
  // RAN, the mode and each decision from the time its flag is set.
  logic        ck, en, ma, mb, rana, ranb;
  logic [15:1] pa, na, pb, nb;
  logic        odd, valid, flash;
  logic [3:0]  code;

  forswap_ctrl controller (
    .ck(ck), .en(en), .pa(pa), .na(na), .ma(ma), .rana(rana), .pb(pb), .nb(nb), .mb(mb),
    .ranb(ranb), .odd(odd), .code(code), .valid(valid), .flash(flash)
  );

  task automatic show_banks(input real now);
    int owner [0:1];
    owner[CHANNEL_A] = 0;
    owner[CHANNEL_B] = 0;
    for (int n = 1; n <= conversions + LATENCY + 2; n++)
      if (edge_rise[n] <= now) owner[channel_of(n)] = n;
    for (int channel = 0; channel < 2; channel++) begin
      logic [15:1] p, m;
      logic        r, f;
      int          n;
      n = owner[channel];
      p = '0;
      m = '0;
      r = 1'b0;
      f = 1'b0;
      if (n > 0 && ran[n] && go_on[n] <= now) begin
        r = 1'b1;
        f = is_flash[n];
        for (int j = 1; j <= 15; j++)
          if (stored_at[n][j] <= now) begin
            p[j] = decision[n][j];
            m[j] = !decision[n][j];
          end
      end
      if (channel == CHANNEL_A) begin
        pa = p; na = m; rana = r; ma = f;
      end else begin
        pb = p; nb = m; ranb = r; mb = f;
      end
    end
  endtask

  // RUN
  int  result, sample_code [1:MAX_CONVERSIONS], sample_valid [1:MAX_CONVERSIONS];
  int  edges;
  real search_time;

  initial begin
    read_parameters();
    edges = conversions + LATENCY + 2;
    for (int n = 1; n <= edges + 1; n++) begin
      edge_pin[n] = first_edge + (n - 1) * period;
      edge_rise[n] = edge_pin[n] + clock_delay;
      edge_fall[n] = edge_rise[n] + period / 2.0;
      input_v[n] = edge_rise[n] < delay ? 0.0
                 : amplitude * $sin(2.0 * 3.14159265358979 * frequency * (edge_rise[n] - delay));
    end
    for (int n = 1; n <= edges; n++) begin
      sample_code[n] = -1;
      sample_valid[n] = 0;
      convert(n);
    end

    // Controller: EN rises a period before the first edge, banks are set just before each edge.
    ck = 1'b0;
    en = 1'b0;
    show_banks(0.0);
    #(first_edge - period);
    en = 1'b1;
    for (int n = 1; n <= edges; n++) begin
      #(edge_rise[n] - 0.001 - $realtime);
      show_banks(edge_rise[n]);
      #0.001 ck = 1'b1;
      #(period / 4.0);
      // The code pins are kept for every edge: a lost sample shows as the code the pins carry.
      if (n > LATENCY) begin
        sample_code[n - LATENCY] = $isunknown(code) ? -1 : code;
        sample_valid[n - LATENCY] = valid !== 1'b1 ? 0 : (flash === 1'b1 ? 2 : 1);
      end
      #(edge_fall[n] - 0.001 - $realtime);
      show_banks(edge_fall[n]);
      #0.001 ck = 1'b0;
    end

    // RESULTS
    result = $fopen(result_file, "w");
    if (result == 0) $fatal(1, "cannot write %s", result_file);
    $fdisplay(result, "edge input_v held_v mode ran killed search_ns code valid flash");
    for (int n = 1; n <= edges - LATENCY; n++) begin
      search_time = done_at[n] == NEVER ? -1.0 : done_at[n] - edge_pin[n];
      $fdisplay(result, "%0d %.6f %.6f %s %0d %0d %.4f %0d %0d %0d", n, input_v[n], held[n],
                is_flash[n] ? "flash " : "search", ran[n], killed[n], search_time,
                sample_code[n], sample_valid[n] > 0, sample_valid[n] == 2);
    end
    $fclose(result);
    $finish;
  end

endmodule
