`timescale 1ns / 1ps

module ctrl_reset;

    localparam real PERIOD = 50.0;
    localparam real SAMPLE = 5.0;

    logic clk = 1'bx;
    logic rst_n = 1'bx;
    logic en = 1'bx;
    logic skip = 1'bx;
    wire  bias_en;
    wire  run;
    wire  ready;

    ragnegrail_ctrl dut (
        .clk(clk),
        .rst_n(rst_n),
        .en(en),
        .skip(skip),
        .bias_en(bias_en),
        .run(run),
        .ready(ready)
    );

    // CLOCK
    // CLK itself starts unknown and only then begins to toggle.
    initial begin
        #(1.5 * PERIOD) clk = 1'b0;
        forever #(PERIOD / 2) clk = ~clk;
    end

    // SAMPLING
    bit checking = 0;
    int samples = 0;
    int unknown = 0;

    // Samples sit 2 ns off the 5 ns grid, so none falls on a clock or input edge.
    initial begin
        #2;
        forever begin
            if (checking) begin
                logic [2:0] outputs;
                outputs = {bias_en, run, ready};
                samples += 1;
                foreach (outputs[i])
                    unknown += $isunknown(outputs[i]);
                if ($isunknown(outputs) && unknown <= 5)
                    $display("unknown at %0.1f ns: bias_en %b run %b ready %b", $realtime, bias_en, run, ready);
            end
            #(SAMPLE);
        end
    end

    task automatic cycles(input int count);
        repeat (count) @(posedge clk);
        #(PERIOD / 4);
    endtask

    // STIMULUS
    initial begin
        #(4.3 * PERIOD);

        // Reset with EN and SKIP still unknown, then inputs settle inside it.
        rst_n = 1'b0;
        #1 checking = 1;
        cycles(2);
        en = 1'b0;
        skip = 1'b0;
        cycles(2);
        rst_n = 1'b1;

        // Start-up to READY, skipped cycles, disable and restart
        cycles(3);
        en = 1'b1;
        cycles(110);
        repeat (6) begin
            skip = ~skip;
            cycles(1);
        end
        skip = 1'b0;
        en = 1'b0;
        cycles(6);
        en = 1'b1;
        cycles(20);

        // Reset in the middle of the ready count with EN high
        rst_n = 1'b0;
        cycles(2);
        rst_n = 1'b1;
        cycles(110);

        checking = 0;
        if (samples == 0)
            $fatal(1, "reset test: no output was sampled");
        $display("reset test: %0d samples of three outputs", samples);
        $display("unknown_outputs = %0d", unknown);
        $finish(0);
    end

endmodule
