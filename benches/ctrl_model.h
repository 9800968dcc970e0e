#pragma once

// Every output is registered, so each one moves only at a rising edge of CLK
// or as RST_N falls.
class ControlModel {
public:
    static constexpr int synchroniser_edges = 2;
    static constexpr int bias_settle_edges = 4;
    static constexpr int ready_edges = 100;

    bool bias_en = false;
    bool run = false;
    bool ready = false;

    void reset()
    {
        for (bool& sample : en_samples)
            sample = false;
        pumping = false;
        settled_edges = 0;
        pumping_edges = 0;
        bias_en = run = ready = false;
    }

    void edge(bool en, bool skip)
    {
        // SYNCHRONISER
        bool enabled = en_samples[synchroniser_edges - 1];
        for (int i = synchroniser_edges - 1; i > 0; --i)
            en_samples[i] = en_samples[i - 1];
        en_samples[0] = en;

        // START DELAY
        // Only edges that find both the enable and bias_en already up count,
        // so the first edge after bias_en rises is the first of the four.
        if (enabled && bias_en && !pumping)
            settled_edges += 1;
        else
            settled_edges = 0;
        bool pumping_next = enabled && (pumping || settled_edges == bias_settle_edges);

        // READY TIMER
        // READY counts edges of the run state, skipped cycles included.
        pumping_edges = (pumping_next && pumping) ? pumping_edges + 1 : 0;

        // OUTPUTS
        // bias_en follows the enable, but holds one edge longer than the run
        // state, so the pump has stopped before its bias goes.
        bias_en = enabled || pumping;
        pumping = pumping_next;
        run = pumping && !skip;
        ready = pumping && pumping_edges >= ready_edges;
    }

private:
    bool en_samples[synchroniser_edges] = {};
    bool pumping = false;
    int settled_edges = 0;
    int pumping_edges = 0;
};
