// =============================================================================
// cdr_compare.cpp    old and new phase loop over drawn words
// =============================================================================
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <memory>

#include "Vcdr_compare_top.h"
#include "verilated.h"

// ------------------------------------------------------------------ drawing
// xorshift64*, fixed by the seed
struct Draw {
  uint64_t state;
  explicit Draw(uint64_t seed) : state(seed * 0x9e3779b97f4a7c15ULL + 1) {}
  uint64_t next() {
    state ^= state >> 12;
    state ^= state << 25;
    state ^= state >> 27;
    return state * 0x2545f4914f6cdd1dULL;
  }
  double uniform() { return (next() >> 11) * (1.0 / 9007199254740992.0); }
  int below(int n) { return static_cast<int>(next() % static_cast<uint64_t>(n)); }
  bool chance(double p) { return uniform() < p; }
};

// --------------------------------------------------------------- line kinds
enum Kind { RANDOM_BALANCED, RANDOM_BIASED, PRBS7_BIASED, SILENT, ALTERNATING, DRIFT, KINDS };

struct Segment {
  Kind     kind;
  int      words;
  double   early;         // share of transitions whose edge sample is early
  bool     level;         // silent line's level
  bool     enable, hold, frequency_good;
  int      proportional_gain, integral_gain;
};

Segment draw_segment(Draw& draw) {
  Segment s;
  s.kind  = static_cast<Kind>(draw.below(KINDS));
  s.words = 50 + draw.below(4000);
  static const double biases[] = {0.02, 0.2, 0.35, 0.65, 0.8, 0.98};
  s.early = s.kind == RANDOM_BALANCED ? 0.5 : biases[draw.below(6)];
  s.level = draw.chance(0.5);
  s.enable         = !draw.chance(0.05);
  s.hold           = draw.chance(0.1);
  s.frequency_good = !draw.chance(0.1);
  s.proportional_gain = draw.chance(0.7) ? 1 + draw.below(4) : draw.below(16);
  s.integral_gain     = draw.chance(0.5) ? draw.below(32) : draw.below(256);

  // Drift segments push the integral to its ends.
  if (s.kind == DRIFT) {
    s.words          = 4000 + draw.below(16000);
    s.early          = draw.chance(0.5) ? 0.0 : 1.0;
    s.enable         = true;
    s.hold           = false;
    s.integral_gain  = 128 + draw.below(128);
  }
  return s;
}

// one word of data and edge samples
struct Line {
  uint32_t prbs = 0x7f;
  int      phase = 0;
  bool     carried = false;   // next word's first bit, drawn already
  bool     have_carried = false;

  bool data_bit(const Segment& s, Draw& draw) {
    switch (s.kind) {
      case SILENT:      return s.level;
      case ALTERNATING: return (phase++ & 1) != 0;
      case PRBS7_BIASED:
      case DRIFT: {
        bool bit = ((prbs >> 6) ^ (prbs >> 5)) & 1;
        prbs = ((prbs << 1) | bit) & 0x7f;
        return bit;
      }
      default: return draw.chance(0.5);
    }
  }

  // bits 0 to 16, edges 0 to 15 (edge i between bits i and i + 1)
  void word(const Segment& s, Draw& draw, bool bits[17], bool edges[16]) {
    bits[0] = have_carried ? carried : data_bit(s, draw);
    for (int i = 1; i < 17; i++) bits[i] = data_bit(s, draw);
    carried      = bits[16];
    have_carried = true;
    for (int i = 0; i < 16; i++) {
      bool early = draw.chance(s.early);
      edges[i] = (bits[i] != bits[i + 1]) ? (early ? bits[i] : bits[i + 1])
                                          : (draw.chance(0.98) ? bits[i] : !bits[i]);
    }
  }
};

// ----------------------------------------------------------------- figures
struct Difference {
  long   words = 0;
  long   largest = 0;
  long   longest_run = 0;
  long   run = 0;
  long   first_word = -1;

  void add(long word, long difference) {
    if (difference != 0) {
      words++;
      run++;
      if (first_word < 0) first_word = word;
      long size = difference < 0 ? -difference : difference;
      if (size > largest) largest = size;
      if (run > longest_run) longest_run = run;
    } else {
      run = 0;
    }
  }
};

// --------------------------------------------------------------------- main
int main(int argc, char** argv) {
  uint64_t seed = 1;
  long     words = 200000;
  for (int i = 1; i + 1 < argc; i += 2) {
    if (!std::strcmp(argv[i], "--seed"))  seed  = std::strtoull(argv[i + 1], nullptr, 10);
    if (!std::strcmp(argv[i], "--words")) words = std::strtol(argv[i + 1], nullptr, 10);
  }

  auto context = std::make_unique<VerilatedContext>();
  context->commandArgs(argc, argv);
  auto top = std::make_unique<Vcdr_compare_top>(context.get());
  Draw draw(seed);
  Line line;

  // reset
  top->clock = 0;
  top->reset_n = 0;
  top->eval();
  for (int i = 0; i < 4; i++) {
    top->clock = 1; top->eval();
    top->clock = 0; top->eval();
  }
  top->reset_n = 1;
  top->eval();

  Difference fine, integral, lock, integral_late, integral_early;
  long seeds = 0, writes = 0, event_late = 0, event_early = 0;
  long integral_low = 0, integral_high = 0, fine_low = 0, fine_high = 0;
  uint32_t integral_old_before = top->integral_old;
  uint32_t integral_new_before = top->integral_new;
  bool     event_before        = false;

  Segment segment = draw_segment(draw);
  int left = segment.words;
  uint32_t word_d = 0;
  bool edge_last = false;

  for (long n = 0; n < words; n++) {
    if (left-- <= 0) {
      segment = draw_segment(draw);
      left = segment.words - 1;
    }

    // the word and its edges
    bool bits[17], edges[16];
    line.word(segment, draw, bits, edges);
    uint32_t next_d = 0, next_e = 0;
    for (int i = 0; i < 16; i++) next_d |= uint32_t(bits[i]) << i;
    for (int i = 0; i < 15; i++) next_e |= uint32_t(edges[i]) << i;

    // host and sequencer events
    bool seed_load = draw.chance(0.0005);
    int  write     = draw.chance(0.001) ? 1 + draw.below(3) : 0;
    seeds  += seed_load;
    writes += write != 0;

    top->next_d              = next_d;
    top->next_e              = next_e;
    top->word_d              = word_d;
    top->word_e_last         = edge_last;
    top->enable              = segment.enable;
    top->hold                = segment.hold;
    top->frequency_good      = segment.frequency_good;
    top->seed_load           = seed_load;
    top->seed_fine           = draw.below(512);
    top->proportional_gain   = segment.proportional_gain;
    top->integral_gain       = segment.integral_gain;
    top->host_write_fraction = (write & 1) != 0;
    top->host_write_whole    = (write & 2) != 0;
    top->host_data           = draw.below(4096);
    top->eval();
    top->clock = 1; top->eval();
    top->clock = 0; top->eval();

    word_d    = next_d;
    edge_last = edges[15];

    // outputs after the word
    fine.add(n, long(top->fine_new) - long(top->fine_old));
    integral.add(n, long(top->integral_new) - long(top->integral_old));
    lock.add(n, long(top->lock_new) - long(top->lock_old));
    long late = long(top->integral_new) - long(integral_old_before);
    integral_late.add(n, late);
    if (late != 0 && (seed_load || write != 0)) event_late++;
    integral_old_before = top->integral_old;

    // new integral a word ahead of the old
    long early = long(integral_new_before) - long(top->integral_old);
    integral_early.add(n, early);
    if (early != 0 && (event_before || seed_load || write != 0)) event_early++;
    integral_new_before = top->integral_new;
    event_before        = seed_load || write != 0;

    integral_low  += top->integral_old == 0;
    integral_high += top->integral_old == 0x1fffff;
    fine_low      += top->fine_old == 0;
    fine_high     += top->fine_old == 511;
  }
  top->final();

  std::printf("seed = %llu\n", static_cast<unsigned long long>(seed));
  std::printf("words = %ld\n", words);
  std::printf("seed_loads = %ld\n", seeds);
  std::printf("host_writes = %ld\n", writes);
  std::printf("words_integral_at_low_end = %ld\n", integral_low);
  std::printf("words_integral_at_high_end = %ld\n", integral_high);
  std::printf("words_fine_at_0 = %ld\n", fine_low);
  std::printf("words_fine_at_511 = %ld\n", fine_high);
  std::printf("fine_differ_words = %ld\n", fine.words);
  std::printf("fine_largest_lsb = %ld\n", fine.largest);
  std::printf("fine_longest_run_words = %ld\n", fine.longest_run);
  std::printf("integral_differ_words = %ld\n", integral.words);
  std::printf("integral_largest_lsb = %ld\n", integral.largest);
  std::printf("integral_longest_run_words = %ld\n", integral.longest_run);
  std::printf("integral_unlike_old_word_before = %ld\n", integral_late.words);
  std::printf("integral_unlike_old_word_before_at_events = %ld\n", event_late);
  std::printf("integral_unlike_old_word_after = %ld\n", integral_early.words);
  std::printf("integral_unlike_old_word_after_at_events = %ld\n", event_early);
  std::printf("lock_differ_words = %ld\n", lock.words);
  return 0;
}
