`timescale 1ns / 1ps

// aurel_ctrl against ctrl_model, on the RTL or (NETLIST defined) on the gate netlist
module ctrl_tb;

    localparam time HALF   = 5000;
    localparam time PERIOD = 2 * HALF;

    logic CLK;
    logic bias_ok;
    wire  boost;
    wire  READY;

    aurel_ctrl dut (
        .CLK(CLK),
        .bias_ok(bias_ok),
        .boost(boost),
        .READY(READY)
    );

    logic       model_boost;
    logic       model_ready;
    logic [4:0] model_count;
    logic       model_gated;

    ctrl_model model (
        .CLK(CLK),
        .bias_ok(bias_ok),
        .boost(model_boost),
        .READY(model_ready),
        .count(model_count),
        .clock_gated(model_gated)
    );

    // the counter, by name in either view
`ifdef NETLIST
    wire [4:0] count = {dut.\count[4] , dut.\count[3] , dut.\count[2] , dut.\count[1] , dut.\count[0] };
`else
    wire [4:0] count = dut.count;
`endif

    // clock, toggled on a grid of half periods while running
    logic clock_running = 1'b0;

    always begin
        #HALF;
        if (clock_running) CLK = ~CLK;
    end

    task automatic start_clock();
        clock_running = 1'b1;
    endtask

    // Stimulus moves a quarter of a half period after the grid and checks fall
    // half-way, so after waiting for a clock edge we step back off the grid.
    task automatic stop_clock(input logic level);
        if (CLK !== level) begin
            wait (CLK === level);
            clock_running = 1'b0;
            #(HALF / 4);
        end else begin
            clock_running = 1'b0;
        end
    endtask

    task automatic periods(input int number);
        #(number * PERIOD);
    endtask

    // comparison with the model
    int checks     = 0;
    int mismatches = 0;
    int unknowns   = 0;
    bit armed      = 1'b0;
    int gated_rises      = 0;
    int gated_rises_seen = 0;

    always @(posedge dut.gated_clk) gated_rises++;

    // A gate whose latch opens on the wrong level cuts the last pulse short
    // instead of holding it, which the counts alone never show.
    time gated_rise_time = 0;

    always @(dut.gated_clk) begin
        if (dut.gated_clk === 1'b1) begin
            gated_rise_time = $time;
        end else if (dut.gated_clk === 1'b0 && armed && $time - gated_rise_time < HALF / 2) begin
            mismatch($sformatf("gated clock pulse of %0d ns", $time - gated_rise_time));
        end
    end

    task automatic mismatch(input string text);
        mismatches++;
        if (mismatches <= 20) $display("mismatch at %0d ns: %s", $time, text);
    endtask

    task automatic check();
        if (bias_ok === 1'b0) armed = 1'b1;
        if (armed) begin
            checks++;
            if (boost !== model_boost) mismatch($sformatf("boost %b, model %b", boost, model_boost));
            if (READY !== model_ready) mismatch($sformatf("READY %b, model %b", READY, model_ready));
            if (count !== model_count) mismatch($sformatf("count %b, model %0d", count, model_count));
            if (model_gated && gated_rises != gated_rises_seen) mismatch("gated clock pulsed after READY");
            unknowns += $isunknown(boost) + $isunknown(READY);
        end
        gated_rises_seen = gated_rises;
    endtask

    initial begin
        #(HALF / 2);
        forever begin
            check();
            #HALF;
        end
    end

    // bias_ok low for some periods, then high again for some more
    task automatic drop_bias_ok(input int low_periods, input int high_periods);
        bias_ok = 1'b0;
        periods(low_periods);
        bias_ok = 1'b1;
        periods(high_periods);
    endtask

    // count to READY, bias_ok drops at three points, CLK held at either level
    task automatic sequence_test();
        bias_ok = 1'b0;
        start_clock();
        periods(5);
        bias_ok = 1'b1;
        periods(32);

        drop_bias_ok(3, 8);
        drop_bias_ok(2, 20);
        drop_bias_ok(1, 32);

        drop_bias_ok(2, 6);
        stop_clock(1'b0);
        periods(20);
        start_clock();
        periods(10);
        stop_clock(1'b1);
        periods(20);
        start_clock();
        periods(20);
        stop_clock(1'b1);
        periods(10);
        start_clock();
        periods(5);

        stop_clock(1'b0);
        drop_bias_ok(3, 10);
        start_clock();
        periods(32);
        stop_clock(1'b1);
        drop_bias_ok(3, 10);
        start_clock();
        periods(32);
    endtask

    // reset from power-up, first with CLK held and then running, and one count
    task automatic reset_test(input logic bias_high);
        bias_ok = bias_high;
        if (bias_high) begin
            periods(2);
            bias_ok = 1'b0;
        end
        periods(3);
        start_clock();
        periods(5);
        bias_ok = 1'b1;
        periods(32);
        bias_ok = 1'b0;
        periods(3);
    endtask

    string test = "sequence";
    bit    clock_high = 1'b0;
    bit    bias_high = 1'b0;

    initial begin
        void'($value$plusargs("test=%s", test));
        void'($value$plusargs("clock_high=%d", clock_high));
        void'($value$plusargs("bias_high=%d", bias_high));

        // Every input starts unknown, as at power-up, so no flop can miss
        // its reset edge at time zero.
        CLK     = clock_high ? 1'b1 : 1'b0;
        bias_ok = 1'bx;
        #(HALF / 4);

        // Icarus mis-compiles a case on a string, so the test is chosen by if
        if (test == "sequence")   sequence_test();
        else if (test == "reset") reset_test(bias_high);
        else                      $fatal(1, "unknown test %s", test);

        $display("ctrl_tb %s done: %0d checks, %0d mismatches, %0d unknown outputs",
                 test, checks, mismatches, unknowns);
        $finish;
    end

    // time limit
    initial begin
        #(1000 * PERIOD);
        $fatal(1, "time limit reached");
    end

endmodule
