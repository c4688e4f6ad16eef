`timescale 1ns / 1ps

module sequencer_tb #(
    parameter int SEED     = 1,
    parameter int EPISODES = 800
);

    localparam time PERIOD = 1000;    // 1 MHz
    localparam time HALF   = PERIOD / 2;

    // Stages as the reference reports them
    localparam int OFF = 0, SYNC = 1, BIAS = 2, SETTLE = 3, RUN = 4;

    // Short counts with BIAS longer than SETTLE, so a slip that depends on the
    // count width or on which count is longer shows up in one of the two pairs.
    localparam int SHORT_SYNC   = 3;
    localparam int SHORT_BIAS   = 5;
    localparam int SHORT_SETTLE = 3;

    // Edge counts from the wake for the default pair, used to aim disturbances
    localparam int BIAS_FROM   = 2;
    localparam int SETTLE_FROM = BIAS_FROM + 32;
    localparam int RUN_FROM    = SETTLE_FROM + 64;

    logic en, rst_n;
    logic tick;
    logic clock_on = 1'b1;
    logic parked   = 1'b0;    // clk level while the clock is stopped
    wire  clk      = clock_on ? tick : parked;

    wire [3:0] main_out, main_expected, short_out, short_expected;
    wire [2:0] main_stage, short_stage;

    // DESIGN AND REFERENCE
    sequencer main_dut (
        .en, .rst_n, .clk,
        .bias_en(main_out[3]), .amp_en(main_out[2]), .clamp(main_out[1]), .ready(main_out[0])
    );

    sequencer_reference main_reference (
        .en, .rst_n, .clk,
        .bias_en(main_expected[3]), .amp_en(main_expected[2]), .clamp(main_expected[1]),
        .ready(main_expected[0]), .stage(main_stage)
    );

    sequencer #(
        .SYNC_STAGES(SHORT_SYNC), .BIAS_CYCLES(SHORT_BIAS), .SETTLE_CYCLES(SHORT_SETTLE)
    ) short_dut (
        .en, .rst_n, .clk,
        .bias_en(short_out[3]), .amp_en(short_out[2]), .clamp(short_out[1]), .ready(short_out[0])
    );

    sequencer_reference #(
        .SYNC_STAGES(SHORT_SYNC), .BIAS_CYCLES(SHORT_BIAS), .SETTLE_CYCLES(SHORT_SETTLE)
    ) short_reference (
        .en, .rst_n, .clk,
        .bias_en(short_expected[3]), .amp_en(short_expected[2]), .clamp(short_expected[1]),
        .ready(short_expected[0]), .stage(short_stage)
    );

    // FREE-RUNNING TIME BASE
    // Cycles are counted on tick, so they go on while clk is stopped.
    initial begin
        tick = 1'b0;
        forever #HALF tick = ~tick;
    end

    // COMPARISON
    int  cycles, failures, reported;
    bit  checking, cycle_failed;
    int  main_visits [5];
    int  short_visits [5];
    int  main_last = -1, short_last = -1;

    task automatic compare(input string moment);
        if (!checking)
            return;

        if (main_out !== main_expected || short_out !== short_expected) begin
            cycle_failed = 1'b1;
            if (reported < 10) begin
                reported++;
                $display("mismatch at %0d ns, %s: bias_en amp_en clamp ready %b, expected %b (default counts), %b, expected %b (short counts)",
                         $time, moment, main_out, main_expected, short_out, short_expected);
            end
        end

        if (main_stage != main_last)
            main_visits[main_stage]++;
        if (short_stage != short_last)
            short_visits[short_stage]++;
        main_last  = main_stage;
        short_last = short_stage;
    endtask

    always @(posedge tick) begin
        if (checking) begin
            cycles++;
            if (cycle_failed)
                failures++;
        end
        cycle_failed = 1'b0;

        #1 compare("after the clock edge");
        #(PERIOD - 2) compare("before the clock edge");
    end

    // STIMULUS HELPERS
    int seed = SEED;
    int en_drops [5];
    int reset_pulses [5];
    int en_bounces [5];
    int clock_stops [5];
    int stopped_resets;

    function automatic int pick(input int low, input int high);
        return low + int'($unsigned($random(seed)) % (high - low + 1));
    endfunction

    // Inputs and the clock gate never switch within 20 ns of a rising edge of
    // tick, because the order of same-time events would then decide the result.
    task automatic check_margin();
        time offset = ($time - HALF) % PERIOD;
        if (offset < 20 || offset > PERIOD - 20)
            $fatal(1, "stimulus %0d ns after a clock edge", offset);
    endtask

    task automatic set_en(input logic level);
        check_margin();
        compare("before EN changes");
        en = level;
        #1 compare("after EN changes");
    endtask

    task automatic set_rst_n(input logic level);
        check_margin();
        compare("before RST_N changes");
        rst_n = level;
        #1 compare("after RST_N changes");
    endtask

    task automatic set_clock(input logic running);
        check_margin();
        compare("before the clock starts or stops");
        clock_on = running;
        #1 compare("after the clock starts or stops");
    endtask

    task automatic into_cycle(input int cycles_ahead, input int low, input int high);
        repeat (cycles_ahead)
            @(posedge tick);
        #(pick(low, high));
    endtask

    // The clock is stopped and restarted only while tick equals the parked level,
    // so the switch itself never makes an edge.
    task automatic park_clock();
        parked = pick(0, 1);
        @(posedge tick);
        if (parked)
            #(pick(100, 400));
        else
            #(pick(600, 900));
        set_clock(1'b0);
    endtask

    task automatic unpark_clock();
        @(posedge tick);
        if (parked)
            #(pick(100, 400));
        else
            #(pick(600, 900));
        set_clock(1'b1);
    endtask

    // DISTURBANCES
    task automatic drop_en();
        en_drops[main_stage]++;
        set_en(1'b0);
    endtask

    task automatic pulse_rst_n();
        reset_pulses[main_stage]++;
        set_rst_n(1'b0);
        if (pick(0, 1))
            #(pick(20, 150));
        else
            into_cycle(pick(1, 3), 100, 900);
        set_rst_n(1'b1);
    endtask

    task automatic bounce_en();
        en_bounces[main_stage]++;
        en_drops[main_stage]++;
        set_en(1'b0);
        if (pick(0, 1))
            #(pick(20, 150));
        else
            into_cycle(pick(1, 2), 100, 900);
        set_en(1'b1);
    endtask

    task automatic stop_clock();
        clock_stops[main_stage]++;
        park_clock();
        into_cycle(pick(1, 10), 100, 900);

        // Reset with no clock, and sometimes wake again with none
        if (pick(0, 1)) begin
            stopped_resets++;
            drop_en();
            into_cycle(pick(1, 5), 100, 900);
            if (pick(0, 1))
                set_en(1'b1);
        end

        into_cycle(pick(1, 5), 100, 900);
        unpark_clock();
    endtask

    // EPISODES
    // Each episode wakes the sequencer from OFF, aims at one stage and disturbs it
    // there. A disturbance that leaves EN high lets the sequence run on, so the
    // next EN drop lands in whatever stage it reached.
    int target, edges_ahead;

    initial begin
        en    = 1'bx;
        rst_n = 1'bx;
        into_cycle(2, 200, 200);
        en    = 1'b0;
        rst_n = 1'b0;
        #1 checking = 1'b1;
        compare("after the first reset");
        into_cycle(2, 300, 300);
        set_rst_n(1'b1);

        repeat (EPISODES) begin
            into_cycle(pick(1, 3), 100, 400);
            set_en(1'b1);

            target = pick(OFF, RUN);
            case (target)
                OFF:     edges_ahead = 0;
                SYNC:    edges_ahead = pick(1, BIAS_FROM - 1);
                BIAS:    edges_ahead = pick(BIAS_FROM, SETTLE_FROM - 1);
                SETTLE:  edges_ahead = pick(SETTLE_FROM, RUN_FROM - 1);
                default: edges_ahead = pick(RUN_FROM, RUN_FROM + 20);
            endcase
            if (edges_ahead == 0)
                #(pick(50, 250));
            else
                into_cycle(edges_ahead, 100, 700);

            case (pick(0, 3))
                0: drop_en();
                1: pulse_rst_n();
                2: bounce_en();
                3: stop_clock();
            endcase

            if (en) begin
                into_cycle(pick(1, RUN_FROM + 10), 100, 900);
                drop_en();
            end
        end

        into_cycle(3, 500, 500);
        @(posedge tick);
        #2 checking = 1'b0;

        report();
        $finish(0);
    end

    // REPORT
    function automatic string stage_name(input int stage);
        case (stage)
            OFF:     return "off";
            SYNC:    return "synchroniser";
            BIAS:    return "bias";
            SETTLE:  return "settle";
            default: return "run";
        endcase
    endfunction

    task automatic report();
        int holes, pulses, bounces, stops;

        $display("cycles = %0d", cycles);
        $display("%-13s %8s %8s %9s %8s %8s %12s", "stage", "visits", "short", "EN drops",
                 "bounces", "resets", "clock stops");
        for (int stage = OFF; stage <= RUN; stage++)
            $display("%-13s %8d %8d %9d %8d %8d %12d", stage_name(stage), main_visits[stage],
                     short_visits[stage], en_drops[stage], en_bounces[stage],
                     reset_pulses[stage], clock_stops[stage]);
        $display("EN drops with the clock stopped: %0d", stopped_resets);

        // A stage never reached or never disturbed voids the run.
        holes = 0;
        pulses = 0;
        bounces = 0;
        stops = 0;
        for (int stage = OFF; stage <= RUN; stage++) begin
            if (main_visits[stage] == 0 || short_visits[stage] == 0 || en_drops[stage] == 0) begin
                holes++;
                $display("coverage hole: stage %s", stage_name(stage));
            end
            pulses  += reset_pulses[stage];
            bounces += en_bounces[stage];
            stops   += clock_stops[stage];
        end
        if (pulses == 0 || bounces == 0 || stops == 0 || stopped_resets == 0) begin
            holes++;
            $display("coverage hole: a disturbance never ran");
        end

        if (holes != 0)
            $fatal(1, "%0d coverage holes", holes);
        $display("failures = %0d", failures);
    endtask

endmodule
