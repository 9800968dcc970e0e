#include <algorithm>
#include <cstdio>
#include <exception>
#include <functional>
#include <iterator>
#include <memory>
#include <random>
#include <string>
#include <vector>

#include "Vragnegrail_ctrl.h"
#include "verilated.h"

#include "ctrl_model.h"

namespace {

constexpr int random_seed = 1;
constexpr int random_cases = 200;
constexpr int random_case_edges = 400;
constexpr int misses_printed = 3;

// Edges counted from a marked point, the first edge after it being edge 1.
constexpr int bias_edge = 3;
constexpr int run_edge = 7;
constexpr int ready_edge = 107;

struct Outputs {
    bool bias_en;
    bool run;
    bool ready;
};

// BENCH AROUND THE RTL AND THE MODEL

class Bench {
public:
    explicit Bench(VerilatedContext& context) : dut(new Vragnegrail_ctrl{&context})
    {
        dut->clk = 0;
        dut->rst_n = 1;
        dut->en = 0;
        dut->skip = 0;
        dut->eval();
    }

    ~Bench() { dut->final(); }

    void set_en(bool level)
    {
        dut->en = level;
        settle("EN");
    }

    void set_skip(bool level)
    {
        dut->skip = level;
        settle("SKIP");
    }

    void set_reset(bool asserted)
    {
        dut->rst_n = !asserted;
        if (asserted) {
            model.reset();
            compared = true;
        }
        settle(asserted ? "RST_N falling" : "RST_N rising");
    }

    void rise()
    {
        Outputs before = outputs();
        dut->clk = 1;
        if (dut->rst_n)
            model.edge(dut->en, dut->skip);
        else
            model.reset();
        ++edges;
        settle("rising edge");
        check_invariants(before);
        trace.push_back(outputs());
    }

    void fall()
    {
        dut->clk = 0;
        settle("falling edge");
    }

    void cycle()
    {
        rise();
        fall();
    }

    void cycles(int count)
    {
        for (int i = 0; i < count; ++i)
            cycle();
    }

    // Starts every case from a reset with EN and SKIP low.
    void start()
    {
        set_en(false);
        set_skip(false);
        set_reset(true);
        cycles(2);
        set_reset(false);
        cycle();
        mark();
    }

    void mark()
    {
        marked = edges;
        trace.clear();
    }

    Outputs outputs() const { return {bool(dut->bias_en), bool(dut->run), bool(dut->ready)}; }

    // Edges since the mark after which the output was first high, or 0.
    int first_high(bool Outputs::*output) const
    {
        for (size_t i = 0; i < trace.size(); ++i)
            if (trace[i].*output)
                return int(i) + 1;
        return 0;
    }

    int count_high(bool Outputs::*output) const
    {
        int count = 0;
        for (const Outputs& sample : trace)
            count += sample.*output;
        return count;
    }

    bool high_from(bool Outputs::*output, int edge) const
    {
        for (size_t i = 0; i < trace.size(); ++i)
            if (bool(trace[i].*output) != (int(i) + 1 >= edge))
                return false;
        return true;
    }

    void expect(bool condition, const std::string& what)
    {
        ++checks;
        if (!condition)
            miss(what);
    }

    // Takes over the checks of a bench that ran inside this case.
    void absorb(const Bench& other)
    {
        checks += other.checks;
        misses.insert(misses.end(), other.misses.begin(), other.misses.end());
    }

    const std::vector<Outputs>& recorded() const { return trace; }
    bool en() const { return dut->en; }
    long checks = 0;
    std::vector<std::string> misses;

private:
    void settle(const char* after)
    {
        dut->eval();
        if (!compared)
            return;
        Outputs seen = outputs();
        ++checks;
        if (seen.bias_en != model.bias_en || seen.run != model.run || seen.ready != model.ready) {
            char text[160];
            std::snprintf(text, sizeof text, "edge %ld after %s: RTL bias_en %d run %d ready %d, model %d %d %d", edges - marked, after,
                          seen.bias_en, seen.run, seen.ready, model.bias_en, model.run, model.ready);
            miss(text);
        }
    }

    // Properties of the sequence that hold whatever the model says.
    void check_invariants(const Outputs& before)
    {
        if (!compared)
            return;
        Outputs now = outputs();
        checks += 3;
        if (now.run && !now.bias_en)
            miss("run high without bias_en at edge " + std::to_string(edges - marked));
        if (now.ready && !now.bias_en)
            miss("READY high without bias_en at edge " + std::to_string(edges - marked));
        if (before.bias_en && !now.bias_en && before.run)
            miss("bias_en fell while run was high at edge " + std::to_string(edges - marked));
    }

    void miss(const std::string& what) { misses.push_back(what); }

    std::unique_ptr<Vragnegrail_ctrl> dut;
    ControlModel model;
    bool compared = false;
    long edges = 0;
    long marked = 0;
    std::vector<Outputs> trace;
};

// CASE LIST

struct Case {
    std::string name;
    std::function<void(Bench&)> body;
};

// Raises EN and runs until READY has been up for a few edges.
void enable_to_ready(Bench& bench)
{
    bench.set_en(true);
    bench.mark();
    bench.cycles(ready_edge + 3);
}

// EN falls after the given number of edges with EN high.
void enable_for(Bench& bench, int edges_high, int edges_after)
{
    bench.set_en(true);
    bench.mark();
    bench.cycles(edges_high);
    bench.set_en(false);
    bench.cycles(edges_after);
}

void add_enable_cases(std::vector<Case>& cases)
{
    cases.push_back({"enable", [](Bench& bench) {
        enable_to_ready(bench);
        bench.expect(bench.first_high(&Outputs::bias_en) == bias_edge, "bias_en first high at edge " + std::to_string(bench.first_high(&Outputs::bias_en)));
        bench.expect(bench.first_high(&Outputs::run) == run_edge, "run first high at edge " + std::to_string(bench.first_high(&Outputs::run)));
        bench.expect(bench.first_high(&Outputs::ready) == ready_edge, "READY first high at edge " + std::to_string(bench.first_high(&Outputs::ready)));
        bench.expect(bench.high_from(&Outputs::bias_en, bias_edge), "bias_en not steady once high");
        bench.expect(bench.high_from(&Outputs::run, run_edge), "run not steady once high");
        bench.expect(bench.high_from(&Outputs::ready, ready_edge), "READY not steady once high");
    }});

    cases.push_back({"disable_from_ready", [](Bench& bench) {
        enable_to_ready(bench);
        bench.set_en(false);
        bench.mark();
        bench.cycles(6);
        const auto& trace = bench.recorded();
        bench.expect(trace[1].run && trace[1].ready && !trace[2].run && !trace[2].ready, "run and READY not dropped at the third edge");
        bench.expect(trace[2].bias_en && !trace[3].bias_en, "bias_en not dropped at the fourth edge");
        bench.expect(bench.count_high(&Outputs::bias_en) == 3, "bias_en held for other than three edges");
    }});

    cases.push_back({"enable_again_after_stop", [](Bench& bench) {
        enable_to_ready(bench);
        bench.set_en(false);
        bench.cycles(8);
        enable_to_ready(bench);
        bench.expect(bench.first_high(&Outputs::run) == run_edge, "second start: run first high at edge " + std::to_string(bench.first_high(&Outputs::run)));
        bench.expect(bench.first_high(&Outputs::ready) == ready_edge, "second start: READY first high at edge " + std::to_string(bench.first_high(&Outputs::ready)));
    }});
}

void add_disable_cases(std::vector<Case>& cases)
{
    // EN high for 1 to 9 edges, cut off before, during and just after start-up
    for (int edges_high = 1; edges_high <= 9; ++edges_high) {
        cases.push_back({"disable_in_start_up_" + std::to_string(edges_high), [edges_high](Bench& bench) {
            enable_for(bench, edges_high, 12);
            // The enable reaches the logic two edges late, and leaves it two edges late.
            int run_edges = edges_high + 2 - (run_edge - 1);
            bench.expect(bench.count_high(&Outputs::run) == std::max(run_edges, 0), "run high for " + std::to_string(bench.count_high(&Outputs::run)) + " edges");
            bench.expect(bench.count_high(&Outputs::ready) == 0, "READY rose");
        }});
    }

    // READY rises only if the disable reaches the logic after edge 100 of the
    // run state.
    for (int edges_of_run : {0, 1, 49, 96, 97, 98, 99, 100}) {
        cases.push_back({"disable_in_ready_count_" + std::to_string(edges_of_run), [edges_of_run](Bench& bench) {
            enable_for(bench, run_edge + edges_of_run, 8);
            int ready_edges = edges_of_run + 2 - (ready_edge - run_edge) + 1;
            bench.expect(bench.count_high(&Outputs::ready) == std::max(ready_edges, 0), "READY high for " + std::to_string(bench.count_high(&Outputs::ready)) + " edges");
            bench.expect(bench.first_high(&Outputs::run) == run_edge, "run first high at edge " + std::to_string(bench.first_high(&Outputs::run)));
        }});
    }

    // EN low across one edge: the logic sees one disabled edge, and bias_en
    // stays up through it.
    cases.push_back({"enable_again_in_bias_tail", [](Bench& bench) {
        enable_to_ready(bench);
        bench.set_en(false);
        bench.mark();
        bench.cycle();
        bench.set_en(true);
        bench.cycles(ready_edge + 3);
        bench.expect(bench.count_high(&Outputs::bias_en) == int(bench.recorded().size()), "bias_en dropped");
        bench.expect(!bench.recorded()[2].run && !bench.recorded()[2].ready, "run and READY not dropped at the third edge");
        bench.expect(bench.recorded().back().ready, "READY did not come back");
    }});

    cases.push_back({"enable_again_after_bias_tail", [](Bench& bench) {
        enable_to_ready(bench);
        bench.set_en(false);
        bench.cycles(2);
        bench.set_en(true);
        bench.mark();
        bench.cycles(ready_edge + 3);
        bench.expect(bench.first_high(&Outputs::ready) == ready_edge, "READY first high at edge " + std::to_string(bench.first_high(&Outputs::ready)));
    }});
}

void add_glitch_cases(std::vector<Case>& cases)
{
    // Pulses of EN that end before the next rising edge are never sampled.
    cases.push_back({"glitch_high_low_phase_while_off", [](Bench& bench) {
        bench.mark();
        for (int i = 0; i < 12; ++i) {
            bench.set_en(true);
            bench.set_en(false);
            bench.cycle();
        }
        bench.expect(bench.count_high(&Outputs::bias_en) == 0, "bias_en rose");
    }});

    cases.push_back({"glitch_high_high_phase_while_off", [](Bench& bench) {
        bench.mark();
        for (int i = 0; i < 12; ++i) {
            bench.cycle();
            bench.set_en(true);
            bench.set_en(false);
        }
        bench.expect(bench.count_high(&Outputs::bias_en) == 0, "bias_en rose");
    }});

    cases.push_back({"glitch_low_while_ready", [](Bench& bench) {
        enable_to_ready(bench);
        bench.mark();
        for (int i = 0; i < 12; ++i) {
            bench.set_en(false);
            bench.set_en(true);
            bench.cycle();
        }
        bench.expect(bench.count_high(&Outputs::ready) == 12 && bench.count_high(&Outputs::run) == 12, "run or READY dropped");
    }});

    cases.push_back({"glitch_low_in_start_up", [](Bench& bench) {
        bench.set_en(true);
        bench.mark();
        for (int i = 0; i < ready_edge + 3; ++i) {
            bench.set_en(false);
            bench.set_en(true);
            bench.cycle();
        }
        bench.expect(bench.first_high(&Outputs::ready) == ready_edge, "READY first high at edge " + std::to_string(bench.first_high(&Outputs::ready)));
    }});

    // A pulse shorter than a cycle that spans one rising edge is one sample.
    cases.push_back({"glitch_high_across_edge_while_off", [](Bench& bench) {
        bench.mark();
        bench.set_en(true);
        bench.rise();
        bench.set_en(false);
        bench.fall();
        bench.cycles(10);
        bench.expect(bench.count_high(&Outputs::bias_en) <= 1, "bias_en high for more than one edge");
        bench.expect(bench.count_high(&Outputs::run) == 0, "run rose");
    }});

    cases.push_back({"glitch_low_across_edge_while_ready", [](Bench& bench) {
        enable_to_ready(bench);
        bench.set_en(false);
        bench.mark();
        bench.rise();
        bench.set_en(true);
        bench.fall();
        bench.cycles(10);
        bench.expect(bench.count_high(&Outputs::ready) == 2 && bench.recorded()[1].ready, "READY not dropped at the third edge");
        bench.expect(bench.count_high(&Outputs::bias_en) == 11, "bias_en dropped");
    }});

    for (int edges_high = 3; edges_high <= 7; ++edges_high) {
        cases.push_back({"glitch_low_across_edge_in_start_up_" + std::to_string(edges_high), [edges_high](Bench& bench) {
            bench.set_en(true);
            bench.cycles(edges_high);
            bench.set_en(false);
            bench.rise();
            bench.set_en(true);
            bench.fall();
            bench.cycles(ready_edge + 3);
        }});
    }
}

// Each state of the sequence as the number of edges after EN rose, and the
// states of the bias tail after EN fell from READY.
const std::vector<int> states_after_enable = {0, 1, 2, 3, 4, 5, 6, 7, 8, 57, 105, 106, 107, 110};
const std::vector<int> states_after_disable = {1, 2, 3, 4, 6};

void reach_state(Bench& bench, bool disabling, int edges)
{
    if (disabling) {
        enable_to_ready(bench);
        bench.set_en(false);
    } else {
        bench.set_en(true);
    }
    bench.cycles(edges);
}

void add_reset_cases(std::vector<Case>& cases)
{
    for (bool disabling : {false, true}) {
        for (int edges : disabling ? states_after_disable : states_after_enable) {
            for (bool high_phase : {false, true}) {
                std::string name = std::string("reset_") + (disabling ? "after_disable_" : "after_enable_") + std::to_string(edges) + (high_phase ? "_high_phase" : "_low_phase");
                cases.push_back({name, [disabling, edges, high_phase](Bench& bench) {
                    reach_state(bench, disabling, edges);
                    bench.set_skip(edges % 2);
                    if (high_phase)
                        bench.rise();
                    bench.set_reset(true);
                    Outputs now = bench.outputs();
                    bench.expect(!now.bias_en && !now.run && !now.ready, "outputs not low as RST_N fell");
                    if (high_phase)
                        bench.fall();
                    bench.mark();
                    bench.cycles(3);
                    bench.expect(bench.count_high(&Outputs::bias_en) == 0, "bias_en rose in reset");
                    bench.set_skip(false);
                    bench.set_reset(false);
                    bench.mark();
                    bench.cycles(ready_edge + 3);
                    if (bench.en()) {
                        bench.expect(bench.first_high(&Outputs::bias_en) == bias_edge, "after reset bias_en first high at edge " + std::to_string(bench.first_high(&Outputs::bias_en)));
                        bench.expect(bench.first_high(&Outputs::run) == run_edge, "after reset run first high at edge " + std::to_string(bench.first_high(&Outputs::run)));
                        bench.expect(bench.first_high(&Outputs::ready) == ready_edge, "after reset READY first high at edge " + std::to_string(bench.first_high(&Outputs::ready)));
                    } else {
                        bench.expect(bench.count_high(&Outputs::bias_en) == 0, "bias_en rose after reset with EN low");
                    }
                }});
            }
        }
    }
}

// The sequence from EN rising to READY and back, with SKIP high at one edge
// if skip_edge is not zero.
std::vector<Outputs> skip_sequence(VerilatedContext& context, Bench& owner, int skip_edge, int disable_edge)
{
    Bench bench(context);
    bench.start();
    bench.set_en(true);
    bench.mark();
    for (int edge = 1; edge <= disable_edge + 8; ++edge) {
        if (edge == disable_edge + 1)
            bench.set_en(false);
        bench.set_skip(edge == skip_edge);
        bench.cycle();
    }
    owner.absorb(bench);
    return bench.recorded();
}

void add_skip_cases(std::vector<Case>& cases, VerilatedContext& context)
{
    // SKIP high at one edge in each state clears run at that edge alone, and
    // leaves bias_en and READY as they were.
    constexpr int disable_edge = 112;
    std::vector<int> skip_edges = {1, 2, 3, 4, 5, 6, 7, 8, 57, 106, 107, 108, 113, 114, 115, 116, 117};
    for (int skip_edge : skip_edges) {
        cases.push_back({"skip_at_edge_" + std::to_string(skip_edge), [&context, skip_edge](Bench& bench) {
            std::vector<Outputs> plain = skip_sequence(context, bench, 0, disable_edge);
            std::vector<Outputs> skipped = skip_sequence(context, bench, skip_edge, disable_edge);
            bench.expect(plain.size() == skipped.size(), "sequences of unequal length");
            for (size_t i = 0; i < plain.size() && i < skipped.size(); ++i) {
                bool at_skip = int(i) + 1 == skip_edge;
                std::string where = " at edge " + std::to_string(i + 1);
                bench.expect(plain[i].bias_en == skipped[i].bias_en, "bias_en moved by SKIP" + where);
                bench.expect(plain[i].ready == skipped[i].ready, "READY moved by SKIP" + where);
                bench.expect(skipped[i].run == (plain[i].run && !at_skip), "run" + where);
            }
        }});
    }

    cases.push_back({"skip_held_through_start_up", [](Bench& bench) {
        bench.set_skip(true);
        enable_to_ready(bench);
        bench.expect(bench.count_high(&Outputs::run) == 0, "run rose under SKIP");
        bench.expect(bench.first_high(&Outputs::ready) == ready_edge, "READY first high at edge " + std::to_string(bench.first_high(&Outputs::ready)));
    }});

    cases.push_back({"skip_every_other_edge", [](Bench& bench) {
        enable_to_ready(bench);
        bench.mark();
        for (int i = 0; i < 20; ++i) {
            bench.set_skip(i % 2 == 0);
            bench.cycle();
        }
        bench.expect(bench.count_high(&Outputs::run) == 10, "run high for " + std::to_string(bench.count_high(&Outputs::run)) + " of 20 edges");
        bench.expect(bench.count_high(&Outputs::ready) == 20, "READY dropped");
    }});
}

// SEEDED RANDOM CASES

class RandomCase {
public:
    explicit RandomCase(unsigned seed) : generator(seed) {}

    void operator()(Bench& bench)
    {
        bool level = false;
        int hold = 0;
        int reset_edges = 0;
        for (int edge = 0; edge < random_case_edges; ++edge) {
            // LOW PHASE
            if (reset_edges > 0 && --reset_edges == 0)
                bench.set_reset(false);
            else if (reset_edges == 0 && pick(1000) < 3)
                reset_edges = start_reset(bench);
            if (hold-- <= 0) {
                level = !level;
                hold = enable_holds[pick(std::size(enable_holds))];
            }
            bench.set_en(level);
            if (pick(100) < 5) {
                bench.set_en(!level);
                if (pick(2))
                    bench.set_en(level);
            }
            bench.set_skip(pick(100) < 25);
            bench.rise();

            // HIGH PHASE
            if (pick(100) < 5) {
                bench.set_en(!bench.en());
                bench.set_en(!bench.en());
            }
            if (reset_edges == 0 && pick(1000) < 2)
                reset_edges = start_reset(bench);
            bench.fall();
        }
    }

private:
    // Enables and disables of every length, from single edges to past READY.
    static constexpr int enable_holds[] = {1, 2, 3, 4, 5, 6, 8, 20, 60, 104, 105, 106, 140, 200};

    int start_reset(Bench& bench)
    {
        bench.set_reset(true);
        return 1 + int(pick(3));
    }

    unsigned pick(size_t range) { return unsigned(generator() % range); }
    std::mt19937 generator;
};

// RUN

int run_cases(VerilatedContext& context, const std::vector<Case>& cases, long& checks)
{
    int failures = 0;
    for (const Case& one : cases) {
        Bench bench(context);
        bench.start();
        one.body(bench);
        checks += bench.checks;
        if (bench.misses.empty())
            continue;
        ++failures;
        std::printf("miss %s: %zu checks failed\n", one.name.c_str(), bench.misses.size());
        for (size_t i = 0; i < bench.misses.size() && i < size_t(misses_printed); ++i)
            std::printf("  %s\n", bench.misses[i].c_str());
    }
    return failures;
}

}  // namespace

int main(int argc, char** argv)
{
    try {
        VerilatedContext context;
        context.commandArgs(argc, argv);
        // Registers start from random values, so only the reset clears them.
        context.randReset(2);
        context.randSeed(random_seed);

        std::vector<Case> directed;
        add_enable_cases(directed);
        add_disable_cases(directed);
        add_glitch_cases(directed);
        add_reset_cases(directed);
        add_skip_cases(directed, context);

        std::vector<Case> seeded;
        std::mt19937 seeds(random_seed);
        for (int i = 0; i < random_cases; ++i) {
            unsigned seed = seeds();
            seeded.push_back({"random_" + std::to_string(i), RandomCase(seed)});
        }

        long checks = 0;
        int failures = run_cases(context, directed, checks) + run_cases(context, seeded, checks);
        if (checks == 0) {
            std::fprintf(stderr, "ctrl bench: no output was checked\n");
            return 2;
        }
        std::printf("ctrl bench: %zu directed and %zu seeded cases, %ld checks, seed %d\n", directed.size(), seeded.size(), checks, random_seed);
        std::printf("failures = %d\n", failures);
        return 0;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "ctrl bench: %s\n", error.what());
        return 2;
    }
}
