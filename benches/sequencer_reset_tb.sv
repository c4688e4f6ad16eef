`timescale 1ns / 1ps

module sequencer_reset_tb;

    localparam time PERIOD = 1000;    // 1 MHz
    localparam time HALF   = PERIOD / 2;
    localparam int  COPIES = 3;

    // Copy 0 is reset through RST_N with EN unknown, copy 1 through EN with
    // RST_N high, and copy 2 through RST_N while its clock stands still.
    logic [COPIES-1:0] en, rst_n, clock_on;
    logic              tick;
    wire  [COPIES-1:0] clk = clock_on & {COPIES{tick}};
    wire  [3:0]        outputs [COPIES];

    for (genvar copy = 0; copy < COPIES; copy++) begin : copies
        sequencer dut (
            .en(en[copy]), .rst_n(rst_n[copy]), .clk(clk[copy]),
            .bias_en(outputs[copy][3]), .amp_en(outputs[copy][2]),
            .clamp(outputs[copy][1]), .ready(outputs[copy][0])
        );
    end

    initial begin
        tick = 1'b0;
        forever #HALF tick = ~tick;
    end

    // CHECKS
    int unknown_outputs, checks;

    function automatic int unknown_bits(input logic [3:0] value);
        int count = 0;
        for (int bit_index = 0; bit_index < 4; bit_index++)
            if (value[bit_index] !== 1'b0 && value[bit_index] !== 1'b1)
                count++;
        return count;
    endfunction

    function automatic int count_unknown();
        int found = 0;
        for (int copy = 0; copy < COPIES; copy++)
            found += unknown_bits(outputs[copy]);
        return found;
    endfunction

    task automatic check(input string moment);
        int found = count_unknown();
        checks++;
        if (found != 0)
            $display("%0d unknown outputs at %0d ns, %s: %b %b %b", found, $time, moment,
                     outputs[0], outputs[1], outputs[2]);
        unknown_outputs += found;
    endtask

    // Checks just after and just before each rising edge of the time base
    task automatic check_cycles(input int cycles, input string moment);
        repeat (cycles) begin
            @(posedge tick);
            #1 check(moment);
            #(PERIOD - 2) check(moment);
        end
    endtask

    // SEQUENCE
    // No clock edge reaches a copy before its reset. Icarus takes an unknown if
    // or case condition as false, so an edge with unknown inputs would already
    // give the outputs known levels.
    initial begin
        en       = 'x;
        rst_n    = 'x;
        clock_on = 3'b000;

        // Every output unknown at the start
        #1300;
        if (count_unknown() != 4 * COPIES)
            $fatal(1, "only %0d of %0d outputs unknown before reset", count_unknown(), 4 * COPIES);

        // Reset, then start two of the clocks
        rst_n[0] = 1'b0;
        en[1]    = 1'b0;
        rst_n[1] = 1'b1;
        rst_n[2] = 1'b0;
        #1 check("right after reset");
        #100 clock_on = 3'b011;
        check_cycles(8, "in reset");

        // Release RST_N with EN low
        #300 en    = 3'b000;
        rst_n      = 3'b111;
        #1 check("after RST_N release");
        check_cycles(4, "EN low, clock running");

        // Stop every clock while tick is low
        @(posedge tick);
        #600 clock_on = 3'b000;
        check_cycles(6, "EN low, clock stopped");

        // Wake with the clock stopped, then start it
        en = 3'b111;
        check_cycles(4, "EN high, clock stopped");
        #700 clock_on = 3'b111;
        check_cycles(120, "waking");

        // Reset in RUN with the clock stopped
        @(posedge tick);
        #600 clock_on = 3'b000;
        #100 rst_n = 3'b000;
        #1 check("RST_N low in RUN, clock stopped");
        check_cycles(4, "in reset, clock stopped");
        #100 en = 3'b000;
        rst_n   = 3'b111;
        check_cycles(4, "EN low, clock stopped");

        $display("reset checks: %0d", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
