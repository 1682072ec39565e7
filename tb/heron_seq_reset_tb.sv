`timescale 1us / 1ps

module heron_seq_reset_tb;

    localparam real ClockPeriod = 244.140625;  // 4.096 kHz

    logic       clk = 1'b0;
    logic       rst_n = 1'bx;
    logic       quiet = 1'bx;
    logic [2:0] interval = 3'bx;
    logic       preset, cal, ready;

    heron_seq dut (
        .clk(clk), .rst_n(rst_n), .quiet(quiet), .interval(interval),
        .preset(preset), .cal(cal), .ready(ready)
    );

    always #(ClockPeriod / 2) clk = ~clk;

    // CHECKS
    // Outputs and every register of the sequencer are checked on both clock edges
    // and on every output change, from the first assertion of reset on. A register
    // left out of reset may only feed conditions and never reach an output.
    int  seed = 7;
    int  unknown_outputs = 0;
    int  unknown_state = 0;
    int  samples = 0;
    int  recalibrations = 0;
    int  overdue_cycles = 0;
    bit  armed = 1'b0;

    task automatic sample();
        if (armed) begin
            samples++;
            if (^{preset, cal, ready} === 1'bx) begin
                if (unknown_outputs == 0)
                    $display("unknown output at %0.3f ms: preset %b cal %b ready %b",
                             $realtime / 1e3, preset, cal, ready);
                unknown_outputs++;
            end
            if (^{dut.state, dut.count, dut.recal, dut.full, dut.redo, dut.code} === 1'bx
                    || ^{dut.quiet_meta, dut.quiet_sync} === 1'bx
                    || ^{dut.interval_meta, dut.interval_sync, dut.interval_last} === 1'bx) begin
                if (unknown_state == 0)
                    $display({"unknown state at %0.3f ms: state %b count %b recal %b full %b redo %b code %b",
                              " quiet %b%b interval %b %b %b"},
                             $realtime / 1e3, dut.state, dut.count, dut.recal, dut.full, dut.redo, dut.code,
                             dut.quiet_meta, dut.quiet_sync,
                             dut.interval_meta, dut.interval_sync, dut.interval_last);
                unknown_state++;
            end
        end
    endtask

    always @(posedge clk) #1 sample();
    always @(negedge clk) #1 sample();
    always @(preset or cal or ready) #0 sample();
    always @(posedge cal) #1 if (armed && rst_n === 1'b1 && dut.recal) recalibrations++;
    always @(negedge clk) if (armed && dut.state == dut.StHold && !ready) overdue_cycles++;

    // RANDOM INPUTS
    // Each bit of interval moves on its own, up to one cycle apart, as pins from
    // another clock domain do.
    task automatic shuffle(input int cycles);
        repeat (cycles / 200) begin
            #(ClockPeriod * (1 + $unsigned($random(seed)) % 400) + $unsigned($random(seed)) % 97);
            quiet = $random(seed);
            if ($unsigned($random(seed)) % 40 == 0) begin
                for (int bit_index = 0; bit_index < 3; bit_index++) begin
                    #($unsigned($random(seed)) % 244);
                    interval[bit_index] = $random(seed);
                end
            end
        end
    endtask

    task automatic unknown_inputs();
        quiet = 1'bx;
        interval = 3'bx;
    endtask

    initial begin
        #(ClockPeriod * 3.3);
        rst_n = 1'b0;
        #0.001;
        armed = 1'b1;

        // FIRST RESET, INPUTS UNKNOWN
        #(ClockPeriod * 5.7);
        quiet = 1'bz;
        interval = 3'bz;
        #(ClockPeriod * 4.1);
        unknown_inputs();
        #(ClockPeriod * 2.6);
        quiet = 1'b1;
        interval = 3'd1;
        #(ClockPeriod * 0.3);
        rst_n = 1'b1;

        // RANDOM INPUTS, SECOND RESET IN CAL, OVERDUE
        shuffle(30000);
        quiet = 1'b1;
        interval = 3'd1;
        wait (cal === 1'b1);
        #(ClockPeriod * 10.3);
        unknown_inputs();
        rst_n = 1'b0;
        #(ClockPeriod * 3.5);
        quiet = 1'b1;
        interval = 3'd2;
        #(ClockPeriod * 0.4);
        rst_n = 1'b1;
        #(ClockPeriod * 3000.2);
        quiet = 1'b0;
        #(ClockPeriod * 9000.7);
        shuffle(60000);

        $display("samples checked: %0d, recalibrations: %0d, overdue cycles: %0d",
                 samples, recalibrations, overdue_cycles);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("unknown_state = %0d", unknown_state);
        $finish;
    end

    // WATCHDOG
    initial begin
        #(200_000 * ClockPeriod);
        $display("bench did not finish");
        $finish;
    end

endmodule
