#include "Vforswap_ctrl.h"
#include "verilated.h"

#include <cmath>
#include <cstdio>
#include <deque>
#include <map>
#include <queue>
#include <random>
#include <set>
#include <string>
#include <vector>

typedef long long ps_t;

static const ps_t NEVER = -1;
static const int LATENCY = 3;          // cycles from sampling edge to registered code
static const double LSB_MV = 50.0;
static const double FAR_MV = 10.0;     // at least this far from every threshold, the code must be exact

// CORNERS

struct Timing {
  const char *name;
  double slow;      // scale of comparator t0 and tau
  ps_t tlogic;      // controller clock to output
  ps_t sela_skew;   // extra delay of sela behind start, inside the ready delay
  ps_t settle;      // ready delay from start to GO
  ps_t reset;       // array reset after GO falls
  ps_t res_lag;     // RES of a comparator follows its D by this much
};

static const Timing TT = {"tt", 1.0, 300, 150, 300, 300, 20};
static const Timing SS_HOT = {"ss_hot", 1.6, 450, 200, 300, 300, 30};
static const Timing FF_COLD = {"ff_cold", 0.6, 200, 100, 300, 300, 15};

// STIMULUS

struct Force {
  ps_t at;          // RES time after the conversion's own sampling edge, or NEVER
  int value;        // forced decision, or -1 for the sign of the overdrive
};

struct Conversion {
  double vin_mv = 0.0;
  std::string label;                 // case that owns the checks, empty for padding
  std::map<int, Force> force;
  std::set<int> allowed;             // if not empty, the only codes accepted
  int expect_mode = -1;              // 0 search, 1 flash, -1 either
  int probe = 0;                     // comparator whose capture is checked, 0 for none
  int probe_sample = 0;              // 1 at the rising edge, 2 at the deadline
  int probe_bits = 0;                // expected RES + 2 D of the probe
};

struct Segment {
  std::string name;
  Timing timing;
  ps_t period;
  std::vector<Conversion> conversions;
};

// RESULTS

struct Record {
  Conversion stim;
  int channel = -1;                  // 0 A, 1 B
  int go_count = 0;
  int mode = -1;                     // BF latched at GO
  unsigned s1_d = 0, s1_r = 0, s2_d = 0, s2_r = 0;
};

struct Tally {
  int checks = 0, failures = 0, lost = 0, flashes = 0, conversions = 0;
};

static std::map<std::string, Tally> tallies;
static std::vector<std::string> case_order;
static int failures_total = 0;
static int failure_lines = 0;

static Tally &tally(const std::string &name) {
  if (!tallies.count(name)) case_order.push_back(name);
  return tallies[name];
}

static void check(const std::string &name, bool ok, const char *what, ps_t t, const std::string &detail) {
  Tally &tl = tally(name);
  tl.checks++;
  if (ok) return;
  tl.failures++;
  failures_total++;
  if (failure_lines++ < 40)
    std::printf("FAIL %s: %s at %lld ps: %s\n", name.c_str(), what, t, detail.c_str());
}

static double threshold_mv(int k) { return (k - 8) * LSB_MV; }

static int ideal_code(double vin) {
  int count = 0;
  for (int k = 1; k <= 15; k++)
    if (vin > threshold_mv(k)) count++;
  return count;
}

static double nearest_threshold_mv(double vin) {
  double best = 1e9;
  for (int k = 1; k <= 15; k++) best = std::fmin(best, std::fabs(vin - threshold_mv(k)));
  return best;
}

// An input exactly on threshold k may read as k - 1 or k.
static int code_error(int code, double vin) {
  int low = ideal_code(vin);
  int high = nearest_threshold_mv(vin) == 0.0 ? low + 1 : low;
  if (code < low) return low - code;
  if (code > high) return code - high;
  return 0;
}

static std::string bits(unsigned v) {
  std::string s;
  for (int k = 15; k >= 1; k--) s += (v >> (k - 1)) & 1 ? '1' : '0';
  return s;
}

// EVENT SIMULATION

enum EventType { EV_CK, EV_ARRIVE, EV_SETTLED, EV_DECIDE, EV_RESOLVE, EV_RESET_DONE, EV_CHECK, EV_CHECK_LOW };
enum Signal { SIG_START, SIG_KILL, SIG_SELA, SIG_ODD };

struct Event {
  ps_t t;
  unsigned long seq;
  int type, a, b, c;
  bool operator<(const Event &o) const { return t != o.t ? t > o.t : seq > o.seq; }
};

struct Pending {
  int conversion;
  bool busy_at_start;
  bool settled;
};

class Bench {
public:
  explicit Bench(Vforswap_ctrl *dut) : dut(dut) {}

  void run(const Segment &seg) {
    segment = &seg;
    timing = seg.timing;
    records.assign(seg.conversions.size() + LATENCY + 2, Record());
    edge_time.assign(records.size(), 0);
    for (size_t j = 0; j < seg.conversions.size(); j++) records[j + 1].stim = seg.conversions[j];
    for (size_t j = seg.conversions.size() + 1; j < records.size(); j++) records[j].stim.vin_mv = 25.0;
    reset_model();

    // reset with the clock gated low and arbitrary banks
    dut->en = 0;
    dut->ck = 0;
    push_bank(0x5a5a, 0x3c3c, 1, 0x7fff, 0x1234, 1);
    settle_dut();
    bool quiet = !dut->start && !dut->kill && !dut->sela && !dut->odd && !dut->code && !dut->valid && !dut->flash;
    check("reset", quiet, "outputs low while en is low", now, seg.name);
    push_bank(0, 0, 0, 0, 0, 0);
    now += 3 * seg.period;
    dut->en = 1;
    settle_dut();

    // first rising edge half a period after EN
    int edges = (int)seg.conversions.size() + LATENCY + 1;
    ps_t first = now + seg.period / 2;
    for (int n = 1; n <= edges; n++) {
      schedule(first + (n - 1) * seg.period, EV_CK, 1, n, 0);
      schedule(first + (n - 1) * seg.period + seg.period / 2, EV_CK, 0, n, 0);
    }
    while (!queue.empty()) {
      Event ev = queue.top();
      queue.pop();
      now = ev.t;
      dispatch(ev);
    }
    now += seg.period;
    dut->en = 0;
    settle_dut();
  }

private:
  Vforswap_ctrl *dut;
  const Segment *segment = nullptr;
  Timing timing{};
  std::vector<Record> records;
  std::priority_queue<Event> queue;
  unsigned long seq = 0;
  ps_t now = 0;

  // controller outputs as seen by ready, after tlogic
  int seen[4] = {0, 0, 0, 0};
  int last_out[4] = {0, 0, 0, 0};
  int start_arrivals = 0;

  // ready and array
  unsigned bank_d[2] = {0, 0}, bank_r[2] = {0, 0};
  int bank_m[2] = {0, 0};
  double held[2] = {0.0, 0.0};
  bool go = false, resetting = false;
  int go_gen = 0, go_sel = 0, go_bf = 0, go_conv = 0;
  std::deque<Pending> pending;
  int conversion = 0;
  std::vector<ps_t> edge_time;

  void reset_model() {
    while (!queue.empty()) queue.pop();
    for (int i = 0; i < 4; i++) seen[i] = last_out[i] = 0;
    start_arrivals = 0;
    bank_d[0] = bank_d[1] = bank_r[0] = bank_r[1] = 0;
    bank_m[0] = bank_m[1] = 0;
    go = resetting = false;
    go_gen++;
    pending.clear();
    conversion = 0;
  }

  void schedule(ps_t t, int type, int a, int b, int c) { queue.push(Event{t, seq++, type, a, b, c}); }

  void push_bank(unsigned da, unsigned ra, int ma, unsigned db, unsigned rb, int mb) {
    bank_d[0] = da, bank_r[0] = ra, bank_m[0] = ma;
    bank_d[1] = db, bank_r[1] = rb, bank_m[1] = mb;
  }

  // Evaluate the controller and send each changed handshake output to ready after tlogic.
  void settle_dut() {
    dut->da = bank_d[0];
    dut->ra = bank_r[0];
    dut->ma = bank_m[0];
    dut->db = bank_d[1];
    dut->rb = bank_r[1];
    dut->mb = bank_m[1];
    dut->eval();
    int out[4] = {dut->start, dut->kill, dut->sela, dut->odd};
    for (int s = 0; s < 4; s++)
      if (out[s] != last_out[s]) {
        last_out[s] = out[s];
        if (dut->en) schedule(now + timing.tlogic + (s == SIG_SELA ? timing.sela_skew : 0), EV_ARRIVE, s, out[s], 0);
        else seen[s] = out[s];
      }
  }

  ps_t tdec(double overdrive_mv) const {
    if (overdrive_mv == 0.0) return NEVER;
    double t = 250.0 + 60.0 * std::log(400.0 / std::fabs(overdrive_mv));
    return (ps_t)std::llround(timing.slow * std::fmax(t, 0.0));
  }

  void fire(int k) {
    Record &rec = records[go_conv];
    double overdrive = held[go_sel] - threshold_mv(k);
    int value = overdrive > 0.0;
    ps_t when = NEVER;
    auto f = rec.stim.force.find(k);
    if (f != rec.stim.force.end()) {
      if (f->second.value >= 0) value = f->second.value;
      if (f->second.at != NEVER) when = std::max(now + 1, edge_time[go_conv] + f->second.at - timing.res_lag);
    } else {
      ps_t d = tdec(overdrive);
      if (d != NEVER) when = now + d;
    }
    if (when != NEVER) schedule(when, EV_DECIDE, k, go_gen, value);
  }

  void try_go() {
    if (go || resetting || pending.empty() || !pending.front().settled) return;
    Pending p = pending.front();
    pending.pop_front();
    go = true;
    go_gen++;
    go_sel = seen[SIG_SELA] ? 0 : 1;
    go_bf = p.busy_at_start;
    go_conv = p.conversion;
    Record &rec = records[go_conv];
    rec.go_count++;
    rec.mode = go_bf;
    bank_d[go_sel] = 0;
    bank_r[go_sel] = 0;
    bank_m[go_sel] = go_bf;
    settle_dut();
    if (go_bf)
      for (int k = 1; k <= 15; k++) fire(k);
    else
      fire(8);
  }

  void end_go() {
    go = false;
    resetting = true;
    schedule(now + timing.reset, EV_RESET_DONE, go_gen, 0, 0);
  }

  void dispatch(const Event &ev) {
    switch (ev.type) {
      case EV_CK: on_clock(ev.a, ev.b); break;
      case EV_ARRIVE: on_arrive(ev.a, ev.b); break;
      case EV_SETTLED:
        for (auto &p : pending)
          if (p.conversion == ev.a) p.settled = true;
        try_go();
        break;
      case EV_DECIDE: on_decide(ev.a, ev.b, ev.c); break;
      case EV_RESOLVE: on_resolve(ev.a, ev.b, ev.c); break;
      case EV_RESET_DONE:
        if (ev.a == go_gen) {
          resetting = false;
          try_go();
        }
        break;
      case EV_CHECK: on_check(ev.a); break;
      case EV_CHECK_LOW:
        check("valid pulse", !dut->valid, "valid low in the second half-cycle", now, segment->name);
        break;
    }
  }

  int channel_of(int j) const { return (j & 1) ? 1 : 0; }

  void on_clock(int level, int n) {
    if (level) {
      // S1 of the conversion sampled one edge earlier, then the new sample
      if (conversion >= 1) {
        Record &prev = records[conversion];
        prev.s1_d = bank_d[channel_of(conversion)];
        prev.s1_r = bank_r[channel_of(conversion)];
      }
      conversion = n;
      edge_time[n] = now;
      records[n].channel = channel_of(n);
      held[channel_of(n)] = records[n].stim.vin_mv;
      dut->ck = 1;
      settle_dut();
      schedule(now + segment->period / 4, EV_CHECK, n, 0, 0);
    } else {
      if (conversion >= 2) {
        Record &prev = records[conversion - 1];
        prev.s2_d = bank_d[channel_of(conversion - 1)];
        prev.s2_r = bank_r[channel_of(conversion - 1)];
      }
      dut->ck = 0;
      settle_dut();
      schedule(now + segment->period / 4, EV_CHECK_LOW, n, 0, 0);
    }
  }

  void on_arrive(int signal, int value) {
    int before = seen[signal];
    seen[signal] = value;
    if (signal == SIG_START && value && !before) {
      start_arrivals++;
      bool busy = go || resetting;
      if (!pending.empty())
        check("one GO per start", false, "start armed while an earlier start waits", now, segment->name);
      pending.push_back(Pending{conversion, busy, false});
      schedule(now + timing.settle, EV_SETTLED, conversion, 0, 0);
    }
    if (signal == SIG_KILL && value && !before) {
      int present = seen[SIG_SELA] ? 0 : 1;
      if (go && go_sel != present) end_go();
    }
  }

  // D is written first and RES after res_lag, as a sample between them must read unresolved.
  void on_decide(int k, int gen, int value) {
    if (!go || gen != go_gen) return;
    if (value) {
      bank_d[go_sel] |= 1u << (k - 1);
      settle_dut();
    }
    schedule(now + timing.res_lag, EV_RESOLVE, k, gen, value);
  }

  void on_resolve(int k, int gen, int value) {
    if (!go || gen != go_gen) return;
    bank_r[go_sel] |= 1u << (k - 1);
    settle_dut();
    if (go_bf) {
      if (bank_r[go_sel] == 0x7fff) end_go();
    } else if (k & 1) {
      end_go();
    } else {
      int step = (k & -k) / 2;
      fire(value ? k + step : k - step);
    }
  }

  void on_check(int n) {
    const std::string &seg = segment->name;

    // handshake of this cycle
    std::string owner = records[n].stim.label.empty() ? "handshake" : records[n].stim.label;
    check(owner, dut->odd == (n & 1) && dut->sela == !(n & 1), "odd and sela after the edge", now, seg);
    check(owner, start_arrivals == 1, "one start edge a cycle", now, seg);
    start_arrivals = 0;

    int j = n - LATENCY;
    if (j < 1) {
      check("pipeline fill", !dut->valid, "no valid before the first conversion", now, seg);
      return;
    }
    if (j > (int)segment->conversions.size()) return;
    Record &rec = records[j];
    std::string name = rec.stim.label.empty() ? "padding " + std::string(timing.name) : rec.stim.label;
    Tally &tl = tally(name);
    tl.conversions++;
    if (rec.mode == 1) tl.flashes++;

    check(name, rec.go_count == 1, "exactly one GO for the start", now, seg + " go_count " + std::to_string(rec.go_count));
    if (rec.stim.expect_mode >= 0)
      check(name, rec.mode == rec.stim.expect_mode, "scenario reached (search or flash as planned)", now,
            seg + " mode " + std::to_string(rec.mode));
    if (rec.stim.probe) {
      unsigned d = rec.stim.probe_sample == 1 ? rec.s1_d : rec.s2_d;
      unsigned r = rec.stim.probe_sample == 1 ? rec.s1_r : rec.s2_r;
      int k = rec.stim.probe;
      int got = ((r >> (k - 1)) & 1) + 2 * ((d >> (k - 1)) & 1);
      check(name, got == rec.stim.probe_bits, "scenario reached (capture of the probed comparator)", now,
            seg + " probe " + std::to_string(k) + " got " + std::to_string(got));
    }

    bool lost = rec.go_count == 0;
    char detail[256];
    std::snprintf(detail, sizeof detail,
                  "%s conv %d vin %.2f mV ch %c mode %d code %d valid %d flash %d ideal %d S1 d=%s r=%s S2 d=%s r=%s",
                  seg.c_str(), j, rec.stim.vin_mv, rec.channel ? 'B' : 'A', rec.mode, dut->code, dut->valid,
                  dut->flash, ideal_code(rec.stim.vin_mv), bits(rec.s1_d).c_str(), bits(rec.s1_r).c_str(),
                  bits(rec.s2_d).c_str(), bits(rec.s2_r).c_str());
    check(name, dut->valid == !lost, lost ? "no valid for a conversion that never started" : "valid for every conversion that ran", now, detail);
    if (lost) {
      tl.lost++;
      return;
    }
    if (!dut->valid) return;
    check(name, dut->flash == rec.mode, "flash marks the conversion's mode", now, detail);

    int code = dut->code;
    if (!rec.stim.allowed.empty()) {
      check(name, rec.stim.allowed.count(code) > 0, "code in the allowed set", now, detail);
    } else {
      bool far = nearest_threshold_mv(rec.stim.vin_mv) >= FAR_MV;
      int error = code_error(code, rec.stim.vin_mv);
      check(name, far ? error == 0 : error <= 1, far ? "exact code far from thresholds" : "code within 1 LSB", now,
            detail);
    }
  }
};

// CASES

static Conversion pad(double vin = 25.0) {
  Conversion c;
  c.vin_mv = vin;
  return c;
}

static Conversion directed(const std::string &label, double vin) {
  Conversion c;
  c.vin_mv = vin;
  c.label = label;
  return c;
}

static void pads(Segment &s, int count, double vin = 25.0) {
  for (int i = 0; i < count; i++) s.conversions.push_back(pad(vin));
}

// Align the next directed conversion to channel A (even index) or B (odd).
static void align(Segment &s, int channel) {
  if ((int)((s.conversions.size() + 1) & 1) != channel) s.conversions.push_back(pad());
}

static std::vector<Segment> build_cases() {
  std::vector<Segment> list;
  const ps_t T250 = 4000, T320 = 3125;

  // case 1, inputs exactly on thresholds 4, 8, 10 and 12
  {
    Segment s{"thresholds", TT, T250, {}};
    pads(s, 4);
    for (int k : {4, 8, 10, 12}) {
      for (int channel = 0; channel < 2; channel++) {
        align(s, channel);
        Conversion c = directed("1 thresholds 4 8 10 12 (search)", threshold_mv(k));
        c.expect_mode = 0;
        s.conversions.push_back(c);
        pads(s, 3);
      }
    }
    // back to back, each after an unfinished search runs as a flash
    s.conversions.push_back(directed("1 thresholds 4 8 10 12 (search)", threshold_mv(4)));
    for (int k : {8, 10, 12, 4}) {
      Conversion c = directed("1 thresholds 4 8 10 12 (flash)", threshold_mv(k));
      c.expect_mode = 1;
      s.conversions.push_back(c);
    }
    pads(s, 4);
    list.push_back(s);
  }

  // case 2, parent resolving 0.2 ns before the deadline
  {
    Segment s{"parent late", TT, T250, {}};
    pads(s, 4);
    const ps_t deadline = T250 + T250 / 2;
    struct Item { int parent; double vin; } items[] = {
      {4, -200.5}, {4, -199.5}, {12, 200.5}, {12, 199.5}, {10, 100.5}, {10, 99.5}, {6, -100.5}, {14, 299.5}};
    for (auto &it : items) {
      for (int child_resolves = 0; child_resolves < 2; child_resolves++) {
        Conversion c = directed("2 parent resolves 0.2 ns before the deadline", it.vin);
        c.force[it.parent] = Force{deadline - 200, -1};
        if (child_resolves) {
          int step = (it.parent & -it.parent) / 2;
          int child = it.vin > threshold_mv(it.parent) ? it.parent + step : it.parent - step;
          c.force[child] = Force{deadline - 50, -1};
        }
        c.expect_mode = 0;
        s.conversions.push_back(c);
        pads(s, 3);
      }
    }
    list.push_back(s);
  }

  // case 3, search DONE 0.2 ns after the edge, then a sample 10 codes away
  {
    Segment s{"done after edge", TT, T250, {}};
    pads(s, 4);
    struct Item { double vin; int leaf; double next; } items[] = {
      {-250.5, 3, 225.0}, {249.5, 13, -225.0}, {-150.5, 5, 325.0}, {150.5, 11, -325.0}};
    for (auto &it : items) {
      for (int channel = 0; channel < 2; channel++) {
        align(s, channel);
        Conversion c = directed("3 DONE 0.2 ns after the edge", it.vin);
        c.force[it.leaf] = Force{T250 + 200, -1};
        c.expect_mode = 0;
        s.conversions.push_back(c);
        Conversion d = directed("3 next sample 10 codes away", it.next);
        d.expect_mode = 1;
        s.conversions.push_back(d);
        pads(s, 3);
      }
    }
    list.push_back(s);
  }

  // case 5, both outcomes of each asynchronous sample
  {
    Segment s{"both outcomes", TT, T250, {}};
    pads(s, 4);
    const ps_t s1 = T250, s2 = T250 + T250 / 2;
    struct Item { int k; double vin; ps_t edge; const char *label; } items[] = {
      {8, 0.5, s1, "5 S1 sample, comparator 8"},
      {12, 200.5, s1, "5 S1 sample, comparator 12"},
      {9, 50.5, s1, "5 S1 sample, leaf 9"},
      {6, -100.5, s1, "5 S1 sample, comparator 6"},
      {12, 200.5, s2, "5 S2 sample, comparator 12"},
      {4, -199.5, s2, "5 S2 sample, comparator 4"},
      {11, 150.5, s2, "5 S2 sample, leaf 11"},
      {2, -299.5, s2, "5 S2 sample, comparator 2"},
      {8, -0.5, s2, "5 S2 sample, comparator 8"},
    };
    for (auto &it : items)
      for (ps_t side : {-1, 1}) {
        Conversion c = directed(it.label, it.vin);
        c.force[it.k] = Force{it.edge + side, -1};
        c.expect_mode = 0;
        c.probe = it.k;
        c.probe_sample = it.edge == s1 ? 1 : 2;
        c.probe_bits = side < 0 ? 1 + 2 * (it.vin > threshold_mv(it.k)) : 2 * (it.vin > threshold_mv(it.k));
        s.conversions.push_back(c);
        pads(s, 3);
      }

    // flash comparator deciding either side of the deadline
    for (double vin : {100.5, 99.5, -149.5})
      for (ps_t side : {-1, 1}) {
        s.conversions.push_back(directed("5 flash setup", threshold_mv(2)));
        Conversion c = directed("5 S2 sample, flash comparator", vin);
        int k = (int)std::lround(vin / LSB_MV) + 8;
        c.force[k] = Force{s2 + side, -1};
        c.expect_mode = 1;
        c.probe = k;
        c.probe_sample = 2;
        c.probe_bits = side < 0 ? 1 + 2 * (vin > threshold_mv(k)) : 2 * (vin > threshold_mv(k));
        s.conversions.push_back(c);
        pads(s, 3);
      }

    // samples taken after D has risen and before RES follows
    struct Split { int k; double vin; ps_t edge; int flash; } splits[] = {
      {12, 200.5, s1, 0}, {9, 50.5, s1, 0}, {4, -199.5, s2, 0}, {11, 150.5, s2, 0}, {10, 100.5, s2, 1}};
    for (auto &it : splits) {
      if (it.flash) s.conversions.push_back(directed("5 flash setup", threshold_mv(2)));
      Conversion c = directed("5 sample between D and RES", it.vin);
      c.force[it.k] = Force{it.edge + TT.res_lag / 2, 1};
      c.expect_mode = it.flash;
      c.probe = it.k;
      c.probe_sample = it.edge == s1 ? 1 : 2;
      c.probe_bits = 2;
      s.conversions.push_back(c);
      pads(s, 3);
    }

    // overrun sample: array idle 1 ps before or after the start reaches ready
    for (ps_t side : {-1, 1}) {
      Conversion c = directed("5 overrun sample (BF), search", -250.5);
      c.force[3] = Force{s1 + TT.tlogic - TT.reset + side, -1};
      c.expect_mode = 0;
      s.conversions.push_back(c);
      Conversion d = directed("5 overrun sample (BF), next", 125.0);
      d.expect_mode = side < 0 ? 0 : 1;
      s.conversions.push_back(d);
      pads(s, 3);
    }
    list.push_back(s);
  }

  // case 6, late search on threshold 8
  {
    Segment s{"late search", TT, T250, {}};
    pads(s, 4);
    for (int channel = 0; channel < 2; channel++) {
      align(s, channel);
      Conversion c = directed("6 late search on threshold 8", 0.0);
      c.force[8] = Force{T250 - 5, 1};
      c.force[12] = Force{T250 + 650, 0};
      c.force[10] = Force{T250 + 1300, 0};
      c.force[9] = Force{NEVER, -1};
      c.allowed = {7, 8};
      c.expect_mode = 0;
      c.probe = 8;
      c.probe_sample = 1;
      c.probe_bits = 3;
      s.conversions.push_back(c);
      pads(s, 3);
    }
    list.push_back(s);
  }

  std::mt19937 rng(20261219);

  // case 4, one GO a start at the fast corner with kills and flashes
  {
    Segment s{"one GO per start", FF_COLD, T250, {}};
    pads(s, 4);
    std::uniform_real_distribution<double> level(-395.0, 395.0);
    std::uniform_int_distribution<int> comparator(1, 15);
    for (int i = 0; i < 400; i++) {
      Conversion c = directed("4 one GO per start (ff_cold)", level(rng));
      if (i % 7 == 3) c.vin_mv = threshold_mv(comparator(rng));
      s.conversions.push_back(c);
    }
    pads(s, 4);
    list.push_back(s);
  }

  // case 7, overruns at ss_hot and 320 MS/s, then fast conversions again
  {
    Segment s{"overruns", SS_HOT, T320, {}};
    pads(s, 4);
    for (int i = 0; i < 24; i++) {
      int leaf = 1 + 2 * (i % 8);
      s.conversions.push_back(directed("7 slow searches (ss_hot, 320 MS/s)", threshold_mv(leaf) + (i & 1 ? 0.3 : -0.3)));
    }
    for (int i = 0; i < 24; i++)
      s.conversions.push_back(directed("7 fast again (ss_hot, 320 MS/s)", threshold_mv(1 + i % 15) + 25.0));
    pads(s, 4);
    list.push_back(s);
  }

  // case 7, random sines
  struct SineRun { const char *label; Timing timing; ps_t period; int count; } sines[] = {
    {"7 sine (tt, 250 MS/s)", TT, T250, 4000},
    {"7 sine (ss_hot, 320 MS/s)", SS_HOT, T320, 4000},
    {"7 sine (ff_cold, 250 MS/s)", FF_COLD, T250, 2000},
  };
  for (auto &run : sines) {
    Segment s{run.label, run.timing, run.period, {}};
    std::uniform_real_distribution<double> unit(0.0, 1.0);
    double ratio = 0.37 + 0.12 * unit(rng);
    double phase = 2.0 * M_PI * unit(rng);
    pads(s, 4);
    for (int i = 0; i < run.count; i++)
      s.conversions.push_back(directed(run.label, 395.0 * std::sin(2.0 * M_PI * ratio * i + phase)));
    pads(s, 4);
    list.push_back(s);
  }
  return list;
}

int main(int argc, char **argv) {
  Verilated::commandArgs(argc, argv);
  Vforswap_ctrl *dut = new Vforswap_ctrl;
  Bench bench(dut);

  for (const Segment &s : build_cases()) bench.run(s);

  // the overrun runs must actually overrun
  for (const char *name : {"7 slow searches (ss_hot, 320 MS/s)", "7 sine (ss_hot, 320 MS/s)", "4 one GO per start (ff_cold)"})
    check(name, tallies[name].flashes > 0, "the run produced flash conversions", 0, name);

  for (const std::string &name : case_order) {
    const Tally &tl = tallies[name];
    std::printf("case %-44s %6d checks %4d failed", name.c_str(), tl.checks, tl.failures);
    if (tl.conversions) std::printf(", %d conversions, %d flash, %d lost", tl.conversions, tl.flashes, tl.lost);
    std::printf("\n");
  }
  std::printf("failures = %d\n", failures_total);
  dut->final();
  delete dut;
  return 0;
}
