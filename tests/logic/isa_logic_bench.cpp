// Self-checking Verilator bench of isa_logic against a cycle model of its two registers

#include <cstdint>
#include <cstdio>
#include <memory>
#include <vector>

#include "Visa_logic.h"
#include "verilated.h"

namespace {

constexpr int CODES = 1024;
constexpr int REPORTED_MISMATCHES = 20;

struct Outputs {
    uint64_t therm;
    unsigned bin;
};

// Reference decoder, one unary cell on for every 16 codes from the lowest line up
Outputs reference(unsigned code) {
    const unsigned cells = code / 16;
    const uint64_t therm = cells == 0 ? 0 : ~uint64_t{0} >> (64 - cells);
    return {therm, code % 16};
}

// Reference registers. The input register holds the code sampled at the last edge and the
// output register the decoded code of the edge before. An asserted reset clears both at once.
struct Model {
    unsigned sampled = 0;
    unsigned shown = 0;
    Outputs presented = {0, 0};

    void edge(unsigned code) {
        shown = sampled;
        presented = reference(shown);
        sampled = code;
    }

    void reset() {
        sampled = 0;
        shown = 0;
        presented = reference(0);
    }
};

enum class Phase { ClockHigh, ClockLow };

struct ResetEvent {
    int index;         // position in the code stream at which rst_n falls
    Phase phase;
    int held_edges;    // rising clock edges while rst_n stays low
};

class Bench {
public:
    // Registers power up random, from a fixed seed, until the first reset clears them
    Bench() : context(new VerilatedContext) {
        context->randReset(2);
        context->randSeed(1);
        dut.reset(new Visa_logic(context.get()));
        dut->clk = 0;
        dut->rst_n = 1;
        dut->code = 0;
        dut->eval();
    }

    ~Bench() { dut->final(); }

    // Outputs must equal the model's registers at every edge and between edges
    void compare(const char* when) {
        ++compared;
        const uint64_t therm = dut->therm & THERM_MASK;
        const unsigned bin = dut->bin & 0xF;
        if (therm == model.presented.therm && bin == model.presented.bin)
            return;

        ++failures;
        if (failures <= REPORTED_MISMATCHES)
            std::printf("mismatch %s in the %s order: therm %016llx bin %x where code %u "
                        "gives therm %016llx bin %x\n",
                        when, order, static_cast<unsigned long long>(therm), bin, model.shown,
                        static_cast<unsigned long long>(model.presented.therm),
                        model.presented.bin);
    }

    // Code changes while the clock is low and must not reach the outputs before the edge
    void present(unsigned code) {
        dut->code = code;
        dut->eval();
        compare("after the code changed");
    }

    void rising_edge() {
        dut->clk = 1;
        dut->eval();
        if (dut->rst_n)
            model.edge(dut->code);
        else
            model.reset();
        compare("after the rising edge");
    }

    void falling_edge() {
        dut->clk = 0;
        dut->eval();
        compare("after the falling edge");
    }

    void assert_reset() {
        dut->rst_n = 0;
        dut->eval();
        model.reset();
        compare("right after rst_n fell");
    }

    void release_reset() {
        dut->rst_n = 1;
        dut->eval();
        compare("right after rst_n rose");
    }

    // One clock cycle with code held through the rising edge
    void cycle(unsigned code) {
        present(code);
        rising_edge();
        falling_edge();
    }

    // Every code of the stream appears on the outputs two edges after it is presented. A reset
    // drops the code held in the input register, so the stream resumes with that code.
    void run_stream(const char* name, const std::vector<unsigned>& codes,
                    const std::vector<ResetEvent>& resets, std::vector<int>& checked) {
        order = name;
        const int length = static_cast<int>(codes.size());
        size_t next_reset = 0;
        int sampled = -1;
        int index = 0;

        while (index < length || sampled >= 0) {
            // Reset mid-stream
            if (next_reset < resets.size() && resets[next_reset].index == index) {
                const ResetEvent& event = resets[next_reset++];
                if (event.phase == Phase::ClockHigh) {
                    present(codes[index]);
                    rising_edge();
                    if (sampled >= 0)
                        ++checked[codes[sampled]];
                    sampled = index;
                    assert_reset();
                    falling_edge();
                } else {
                    assert_reset();
                }

                for (int held = 0; held < event.held_edges; ++held)
                    cycle(CODES - 1 - codes[index]);

                if (sampled >= 0)
                    index = sampled;
                sampled = -1;
                release_reset();
                ++resets_applied;
                continue;
            }

            // Next code, or one flush cycle once the stream is presented
            const bool presenting = index < length;
            cycle(presenting ? codes[index] : 0);
            if (sampled >= 0)
                ++checked[codes[sampled]];
            sampled = presenting ? index++ : -1;
        }
    }

    long compared = 0;
    long failures = 0;
    int resets_applied = 0;

private:
    static constexpr uint64_t THERM_MASK = (uint64_t{1} << 63) - 1;

    std::unique_ptr<VerilatedContext> context;
    std::unique_ptr<Visa_logic> dut;
    Model model;
    const char* order = "power-up";
};

}  // namespace

int main() {
    Bench bench;

    // Reset from power-up, then release with the clock low
    bench.assert_reset();
    bench.cycle(0);
    bench.cycle(0);
    bench.release_reset();

    // Both orders through all codes
    std::vector<unsigned> rising(CODES), falling(CODES);
    for (int i = 0; i < CODES; ++i) {
        rising[i] = i;
        falling[i] = CODES - 1 - i;
    }

    // Resets land on the major carry and near both ends, in both clock phases. The reset that
    // falls with code 512 still in flight checks that the input register is cleared too.
    const std::vector<ResetEvent> rising_resets = {
        {1, Phase::ClockLow, 1},
        {300, Phase::ClockHigh, 2},
        {513, Phase::ClockLow, 0},
        {1000, Phase::ClockHigh, 1},
    };
    const std::vector<ResetEvent> falling_resets = {
        {20, Phase::ClockHigh, 0},
        {511, Phase::ClockLow, 2},
        {700, Phase::ClockHigh, 1},
        {1022, Phase::ClockLow, 1},
    };

    std::vector<int> rising_checked(CODES, 0), falling_checked(CODES, 0);
    bench.run_stream("rising", rising, rising_resets, rising_checked);
    bench.run_stream("falling", falling, falling_resets, falling_checked);

    // A code that never reached the outputs means the bench itself went wrong
    int unchecked = 0;
    for (int code = 0; code < CODES; ++code)
        unchecked += (rising_checked[code] == 0) + (falling_checked[code] == 0);
    if (unchecked != 0 || bench.resets_applied != 8) {
        std::fprintf(stderr, "bench incomplete: %d codes never compared, %d of 8 resets applied\n",
                     unchecked, bench.resets_applied);
        return 1;
    }

    std::printf("compared the outputs %ld times over 1024 codes in each order with %d resets\n",
                bench.compared, bench.resets_applied);
    std::printf("failures = %ld\n", bench.failures);
    return 0;
}
