// Enable sequencing, start delay, cycle skipping and ready timer of the negative pump.

`timescale 1ns / 1ps

module ragnegrail_ctrl (
    input  logic clk,
    input  logic rst_n,
    input  logic en,        // asynchronous
    input  logic skip,      // clocked comparator, settled before each rising edge
    output logic bias_en,
    output logic run,
    output logic ready
);

    localparam int START_CYCLES = 4;
    localparam int READY_CYCLES = 100;

    // ENABLE SYNCHRONISER
    logic en_meta;
    logic en_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en_meta <= 1'b0;
            en_sync <= 1'b0;
        end else begin
            en_meta <= en;
            en_sync <= en_meta;
        end
    end

    // NEXT STATE
    logic [1:0] start_count, start_count_next;
    logic [6:0] ready_count, ready_count_next;
    logic       running, running_next;
    logic       ready_next;
    logic       bias_en_next;

    always_comb begin
        start_count_next = start_count;
        running_next     = running;
        ready_count_next = ready_count;
        ready_next       = ready;

        if (!en_sync) begin
            start_count_next = '0;
            running_next     = 1'b0;
            ready_count_next = '0;
            ready_next       = 1'b0;
        end else if (!running) begin
            if (bias_en) begin
                if (start_count == 2'(START_CYCLES - 1))
                    running_next = 1'b1;
                else
                    start_count_next = start_count + 2'd1;
            end
        end else if (!ready) begin
            if (ready_count == 7'(READY_CYCLES - 1))
                ready_next = 1'b1;
            else
                ready_count_next = ready_count + 7'd1;
        end

        // The pump stops one edge before its rail is released.
        bias_en_next = en_sync | running;
    end

    // STATE AND OUTPUT REGISTERS
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start_count <= '0;
            ready_count <= '0;
            running     <= 1'b0;
            bias_en     <= 1'b0;
            run         <= 1'b0;
            ready       <= 1'b0;
        end else begin
            start_count <= start_count_next;
            ready_count <= ready_count_next;
            running     <= running_next;
            bias_en     <= bias_en_next;
            run         <= running_next & ~skip;
            ready       <= ready_next;
        end
    end

endmodule
