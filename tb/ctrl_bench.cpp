#include "Vforswap_ctrl.h"
#include "verilated.h"

#include <cmath>
#include <cstdlib>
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
static const int LATENCY = 4;          // cycles from sampling edge to registered code
static const double LSB_MV = 50.0;
static const double FAR_MV = 10.0;     // at least this far from every threshold, the code must be exact

// CORNERS

struct Timing {
  const char *name;
  double slow;      // scale of comparator t0 and tau
  ps_t tlogic;      // controller clock to ODD at ready
  ps_t settle;      // ready delay from the clock edge to GO
  ps_t reset;       // array reset after GO falls
};

static const Timing TT = {"tt", 1.0, 800, 300, 300};
static const Timing SS_HOT = {"ss_hot", 1.6, 1350, 300, 300};
static const Timing FF_COLD = {"ff_cold", 0.6, 600, 300, 300};

// STIMULUS

struct Force {
  ps_t at;          // decision time after the conversion's own sampling edge, or NEVER
  int value;        // forced decision, or -1 for the sign of the overdrive
};

enum StartFault { START_OK, START_DROPPED, START_DROPPED_STALE };

struct Conversion {
  double vin_mv = 0.0;
  std::string label;                 // case that owns the checks, empty for padding
  std::map<int, Force> force;
  std::set<int> allowed;             // if not empty, the only codes accepted
  int expect_mode = -1;              // 0 search, 1 flash, -1 either
  int expect_valid = -1;             // 0 or 1 when the case requires it
  int probe = 0;                     // comparator whose capture is checked, 0 for none
  int probe_sample = 0;              // 1 at the rising edge, 2 at the deadline
  int probe_bits = 0;                // expected resolved + 2 x decision of the probe
  ps_t go_hold = 0;                  // GO held until this long after the sampling edge
  StartFault start = START_OK;
};

struct Segment {
  std::string name;
  Timing timing;
  ps_t period;
  std::vector<Conversion> conversions;
  bool traced = false;               // written to the activity table when one is asked for
};

// RESULTS

struct Bank {
  unsigned pos = 0, neg = 0;
  int mode = 0, ran = 0;
};

struct Record {
  Conversion stim;
  int channel = -1;                  // 0 A, 1 B, as armed from ODD
  int go_count = 0;
  int mode = -1;                     // mode latched at GO
  Bank s1, s2;                       // bank as the controller sampled it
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

enum EventType { EV_CK, EV_ODD, EV_SETTLED, EV_DECIDE, EV_RESET_DONE, EV_CHECK, EV_CHECK_LOW };

struct Event {
  ps_t t;
  unsigned long seq;
  int type, a, b, c;
  bool operator<(const Event &o) const { return t != o.t ? t > o.t : seq > o.seq; }
};

struct Pending {
  int conversion;
  int channel;
  bool busy_at_start;
  bool settled;
};

// The model stands for forswap_ready and the comparators. It arms each start
// at the local clock edge on the channel ODD named, sets GO once the array is
// idle, kills a late conversion at the falling edge and fills the banks.
// ready_bench tests that logic itself, so only the controller is checked here.
class Bench {
public:
  Bench(Vforswap_ctrl *dut, const std::string &activity_file) : dut(dut), activity_file(activity_file) {}

  void run(const Segment &seg) {
    segment = &seg;
    timing = seg.timing;
    records.assign(seg.conversions.size() + LATENCY + 2, Record());
    edge_time.assign(records.size(), 0);
    for (size_t j = 0; j < seg.conversions.size(); j++) records[j + 1].stim = seg.conversions[j];
    for (size_t j = seg.conversions.size() + 1; j < records.size(); j++) records[j].stim.vin_mv = 25.0;
    reset_model();

    // Reset with the clock gated low. Both banks keep stale decisions with
    // RAN set through EN rising, so nothing but the pipeline fill keeps the
    // first deadline sample from showing as a code.
    dut->en = 0;
    dut->ck = 0;
    bank[0] = Bank{0x5a5a, 0x25a5, 1, 1};
    bank[1] = Bank{0x1234, 0x6dcb, 0, 1};
    settle_dut();
    bool quiet = !dut->odd && !dut->code && !dut->valid && !dut->flash;
    check("reset", quiet, "outputs low while en is low", now, seg.name);
    now += 3 * seg.period;
    dut->en = 1;
    settle_dut();
    if (seg.traced && !activity_file.empty()) start_table();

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
    if (table) {
      std::fclose(table);
      table = nullptr;
    }
    now += seg.period;
    dut->en = 0;
    settle_dut();
  }

private:
  Vforswap_ctrl *dut;
  std::string activity_file;
  FILE *table = nullptr;
  ps_t table_origin = 0;
  const Segment *segment = nullptr;
  Timing timing{};
  std::vector<Record> records;
  std::priority_queue<Event> queue;
  unsigned long seq = 0;
  ps_t now = 0;

  // ODD as ready sees it, after tlogic
  int odd_seen = 0, odd_last = 0;

  // ready and array
  Bank bank[2];
  double held[2] = {0.0, 0.0};
  int armed = 0;
  bool go = false, resetting = false;
  int go_gen = 0, go_sel = 0, go_bf = 0, go_conv = 0;
  std::deque<Pending> pending;
  int conversion = 0;
  std::vector<ps_t> edge_time;

  void reset_model() {
    while (!queue.empty()) queue.pop();
    odd_seen = odd_last = 0;
    bank[0] = bank[1] = Bank();
    armed = 0;
    go = resetting = false;
    go_gen++;
    pending.clear();
    conversion = 0;
  }

  // ACTIVITY TABLE
  // Every evaluation of the controller is a line, several to a time step,
  // so that a gate-level replay can keep their order. Times are in ps from
  // EN rising, and each line ends with the outputs the RTL gave.
  void start_table() {
    table_origin = now;
    table = std::fopen(activity_file.c_str(), "w");
    if (!table) {
      std::printf("cannot write %s\n", activity_file.c_str());
      std::exit(1);
    }
    write_line();
  }

  void write_line() {
    std::fprintf(table, "%lld %d %d %04x %04x %d %d %04x %04x %d %d %d %x %d %d\n", now - table_origin, dut->ck,
                 dut->en, dut->pa, dut->na, dut->ma, dut->rana, dut->pb, dut->nb, dut->mb, dut->ranb, dut->odd,
                 dut->code, dut->valid, dut->flash);
  }

  void schedule(ps_t t, int type, int a, int b, int c) { queue.push(Event{t, seq++, type, a, b, c}); }

  // Evaluate the controller and send a change of ODD to ready after tlogic.
  void settle_dut() {
    dut->pa = bank[0].pos;
    dut->na = bank[0].neg;
    dut->ma = bank[0].mode;
    dut->rana = bank[0].ran;
    dut->pb = bank[1].pos;
    dut->nb = bank[1].neg;
    dut->mb = bank[1].mode;
    dut->ranb = bank[1].ran;
    dut->eval();
    if (table) write_line();
    if (dut->odd != odd_last) {
      odd_last = dut->odd;
      if (dut->en) schedule(now + timing.tlogic, EV_ODD, odd_last, 0, 0);
      else odd_seen = odd_last;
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
      if (f->second.at != NEVER) when = std::max(now + 1, edge_time[go_conv] + f->second.at);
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
    go_sel = p.channel;
    go_bf = p.busy_at_start;
    go_conv = p.conversion;
    Record &rec = records[go_conv];
    rec.go_count++;
    rec.mode = go_bf;
    bank[go_sel].mode = go_bf;
    bank[go_sel].ran = 1;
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
      case EV_ODD: odd_seen = ev.a; break;
      case EV_SETTLED:
        for (auto &p : pending)
          if (p.conversion == ev.a) p.settled = true;
        try_go();
        break;
      case EV_DECIDE: on_decide(ev.a, ev.b, ev.c); break;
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

  static int channel_of(int j) { return (j & 1) ? 1 : 0; }

  // Sample the conversion one edge older first, as the controller does at
  // this edge, then arm the new start on the channel ODD named before it.
  void on_clock(int level, int n) {
    if (level) {
      if (conversion >= 1) records[conversion].s1 = bank[records[conversion].channel];
      dut->ck = 1;
      settle_dut();

      conversion = n;
      edge_time[n] = now;
      Record &rec = records[n];
      armed = odd_seen ? 0 : 1;
      rec.channel = armed;
      check(rec.stim.label.empty() ? "channel parity" : rec.stim.label, armed == channel_of(n),
            "ODD names the channel of the sample", now, segment->name);
      held[armed] = rec.stim.vin_mv;
      bool busy = go || resetting || !pending.empty();
      if (rec.stim.start == START_DROPPED_STALE) {
        bank[armed].ran = 0;
      } else {
        bank[armed] = Bank();
      }
      settle_dut();
      if (rec.stim.start == START_OK) {
        pending.push_back(Pending{n, armed, busy, false});
        schedule(now + std::max(timing.settle, rec.stim.go_hold), EV_SETTLED, n, 0, 0);
      }
      schedule(now + segment->period / 4, EV_CHECK, n, 0, 0);
    } else {
      if (conversion >= 2) records[conversion - 1].s2 = bank[records[conversion - 1].channel];
      dut->ck = 0;
      settle_dut();
      if (go && go_sel != armed) end_go();
      schedule(now + segment->period / 4, EV_CHECK_LOW, n, 0, 0);
    }
  }

  void on_decide(int k, int gen, int value) {
    if (!go || gen != go_gen) return;
    Bank &b = bank[go_sel];
    if (value) b.pos |= 1u << (k - 1);
    else b.neg |= 1u << (k - 1);
    settle_dut();
    if (go_bf) {
      if ((b.pos | b.neg) == 0x7fff) end_go();
    } else if (k & 1) {
      end_go();
    } else {
      int step = (k & -k) / 2;
      fire(value ? k + step : k - step);
    }
  }

  void on_check(int n) {
    const std::string &seg = segment->name;
    std::string owner = records[n].stim.label.empty() ? "channel parity" : records[n].stim.label;
    check(owner, dut->odd == (n & 1), "odd toggles at the edge", now, seg);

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

    if (rec.stim.expect_mode >= 0)
      check(name, rec.mode == rec.stim.expect_mode, "scenario reached (search or flash as planned)", now,
            seg + " mode " + std::to_string(rec.mode));
    if (rec.stim.probe) {
      const Bank &b = rec.stim.probe_sample == 1 ? rec.s1 : rec.s2;
      int k = rec.stim.probe;
      int pos = (b.pos >> (k - 1)) & 1, neg = (b.neg >> (k - 1)) & 1;
      int got = (pos | neg) + 2 * pos;
      check(name, got == rec.stim.probe_bits, "scenario reached (capture of the probed comparator)", now,
            seg + " probe " + std::to_string(k) + " got " + std::to_string(got));
    }

    char detail[320];
    std::snprintf(detail, sizeof detail,
                  "%s conv %d vin %.2f mV ch %c mode %d ran %d code %d valid %d flash %d ideal %d "
                  "S1 p=%s n=%s S2 p=%s n=%s",
                  seg.c_str(), j, rec.stim.vin_mv, rec.channel ? 'B' : 'A', rec.mode, rec.s2.ran, dut->code,
                  dut->valid, dut->flash, ideal_code(rec.stim.vin_mv), bits(rec.s1.pos).c_str(),
                  bits(rec.s1.neg).c_str(), bits(rec.s2.pos).c_str(), bits(rec.s2.neg).c_str());
    // every start the array took has its GO before the deadline
    int want_ran = rec.stim.expect_valid >= 0 ? rec.stim.expect_valid : rec.stim.start == START_OK;
    check(name, rec.s2.ran == want_ran, "scenario reached (RAN at the deadline sample)", now, detail);
    check(name, dut->valid == rec.s2.ran,
          rec.s2.ran ? "valid for a conversion that ran" : "no valid while RAN is clear at the deadline", now, detail);
    if (!rec.s2.ran) tl.lost++;
    if (!dut->valid || !rec.s2.ran) return;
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

// The cases that drove START, KILL and SELA from the controller (one GO a
// start, the start delayed by tlogic against the idle array, the kill
// against the run channel) left with those outputs. The sample between D
// and RES left too, because each bank flag now carries the decision and its
// resolution together. ready_bench covers the logic they tested.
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
        c.probe_bits = side < 0 ? 1 + 2 * (it.vin > threshold_mv(it.k)) : 0;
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
        c.probe_bits = side < 0 ? 1 + 2 * (vin > threshold_mv(k)) : 0;
        s.conversions.push_back(c);
        pads(s, 3);
      }

    // mode as the bank reports it: array idle 1 ps before or after the next edge
    for (ps_t side : {-1, 1}) {
      Conversion c = directed("5 array idle at the next edge, search", -250.5);
      c.force[3] = Force{s1 - TT.reset + side, -1};
      c.expect_mode = 0;
      s.conversions.push_back(c);
      Conversion d = directed("5 array idle at the next edge, next", 125.0);
      d.expect_mode = side < 0 ? 0 : 1;
      s.conversions.push_back(d);
      pads(s, 3);
    }

    // RAN rising 1 ps before or after the deadline sample
    for (ps_t side : {-1, 1}) {
      Conversion c = directed("5 S2 sample, RAN", 10.0);
      c.go_hold = s2 + side;
      c.expect_valid = side < 0;
      s.conversions.push_back(c);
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

  // case 8, a conversion that never got its GO gives no code
  {
    Segment s{"RAN clear", TT, T250, {}};
    pads(s, 4);
    for (StartFault fault : {START_DROPPED, START_DROPPED_STALE})
      for (int channel = 0; channel < 2; channel++) {
        align(s, channel);
        s.conversions.push_back(directed("8 RAN clear, before", -125.0));
        Conversion c = directed(fault == START_DROPPED ? "8 RAN clear, bank cleared" : "8 RAN clear, bank stale",
                                175.0);
        c.start = fault;
        c.expect_valid = 0;
        s.conversions.push_back(c);
        s.conversions.push_back(directed("8 RAN clear, after", -325.0));
        pads(s, 3);
      }
    list.push_back(s);
  }

  std::mt19937 rng(20261219);

  // case 4, random levels at the fast corner with kills and flashes
  {
    Segment s{"random ff_cold", FF_COLD, T250, {}};
    pads(s, 4);
    std::uniform_real_distribution<double> level(-395.0, 395.0);
    std::uniform_int_distribution<int> comparator(1, 15);
    for (int i = 0; i < 400; i++) {
      Conversion c = directed("4 random levels (ff_cold)", level(rng));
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
  // case 9, the sine for the activity file: 449 periods in 1024 samples at
  // 250 MS/s (109.6 MHz), 0.2 dB below full scale as in adc_power
  {
    Segment s{"activity sine", TT, T250, {}};
    s.traced = true;
    pads(s, 4);
    for (int i = 0; i < 1024; i++)
      s.conversions.push_back(directed("9 activity sine (tt, 250 MS/s)", 390.0 * std::sin(2.0 * M_PI * 449.0 * i / 1024.0 + 0.3)));
    pads(s, 4);
    list.push_back(s);
  }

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
  std::string activity_file;
  const char *plusarg = Verilated::commandArgsPlusMatch("activity=");
  if (plusarg[0]) activity_file = plusarg + std::string("+activity=").size();
  Vforswap_ctrl *dut = new Vforswap_ctrl;
  Bench bench(dut, activity_file);

  for (const Segment &s : build_cases()) bench.run(s);

  // the overrun runs must actually overrun
  for (const char *name : {"7 slow searches (ss_hot, 320 MS/s)", "7 sine (ss_hot, 320 MS/s)", "4 random levels (ff_cold)"})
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
