`timescale 1us / 1ps

module heron_seq_tb;

    localparam real ClockPeriod = 244.140625;  // 4.096 kHz
    localparam int  Step = 2048;               // cycles of one interval code step
    localparam int  Retry = 1024;
    localparam int  Sync = 3;                  // quiet pin to a decision, in samples
    localparam int  Accept = 4;                // interval pin to a restarted count

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       quiet = 1'b1;
    logic [2:0] interval = 3'd0;
    logic       preset, cal, ready;

    heron_seq dut (
        .clk(clk), .rst_n(rst_n), .quiet(quiet), .interval(interval),
        .preset(preset), .cal(cal), .ready(ready)
    );

    always #(ClockPeriod / 2) clk = ~clk;

    // FAILURE LOG
    int failures = 0;
    int cycle = 0;  // falling clock edges since time 0

    task automatic check(input bit ok, input string name);
        if (!ok) begin
            failures++;
            $display("FAIL %s (cycle %0d)", name, cycle);
        end
    endtask

    task automatic check_equal(input int got, input int want, input string name);
        if (got != want) begin
            failures++;
            $display("FAIL %s: %0d, expected %0d (cycle %0d)", name, got, want, cycle);
        end
    endtask

    // A check made on every sample reports its first failure only.
    bit [2:0] reported = '0;

    task automatic watch(input bit ok, input int index, input string name);
        if (!ok) begin
            failures++;
            if (!reported[index]) $display("FAIL %s (cycle %0d, reported once)", name, cycle);
            reported[index] = 1'b1;
        end
    endtask

    // SAMPLING
    // Outputs are sampled on the falling clock edge, half a cycle after they change,
    // and every event is kept as the index of that sample.
    int cal_rise, cal_fall, ready_rise, ready_fall, preset_fall;
    int cal_rises = 0, cal_falls = 0, ready_rises = 0, ready_falls = 0;
    int preset_rises = 0, ready_low_samples = 0;
    logic preset_last = 1'b0, cal_last = 1'b0, ready_last = 1'b0;
    bit started = 1'b0;

    always @(negedge clk) begin
        cycle++;
        if (started) begin
            watch(^{preset, cal, ready} !== 1'bx, 0, "outputs known");
            watch(int'(preset) + int'(cal) + int'(ready) <= 1, 1, "at most one output high");
            watch(!(preset && !preset_last && rst_n), 2, "preset rises only in reset");
            if (cal && !cal_last) begin cal_rise = cycle; cal_rises++; end
            if (!cal && cal_last) begin cal_fall = cycle; cal_falls++; end
            if (ready && !ready_last) begin ready_rise = cycle; ready_rises++; end
            if (!ready && ready_last) begin ready_fall = cycle; ready_falls++; end
            if (preset && !preset_last) preset_rises++;
            if (!preset && preset_last) preset_fall = cycle;
            if (!ready) ready_low_samples++;
        end
        preset_last = preset;
        cal_last = cal;
        ready_last = ready;
    end

    // WAITS
    // Stimulus moves 1 us after a sample, so that it never races the sampler.
    task automatic wait_until(input int target);
        while (cycle < target) begin
            @(negedge clk);
            #1;
        end
    endtask

    task automatic wait_cal_rise(input int limit, input string name);
        int previous = cal_rises;
        int deadline = cycle + limit;
        while (cal_rises == previous && cycle < deadline) begin
            @(negedge clk);
            #1;
        end
        check(cal_rises != previous, {name, ": cal rises"});
    endtask

    task automatic wait_cal_fall(input int limit, input string name);
        int previous = cal_falls;
        int deadline = cycle + limit;
        while (cal_falls == previous && cycle < deadline) begin
            @(negedge clk);
            #1;
        end
        check(cal_falls != previous, {name, ": cal falls"});
    endtask

    task automatic reset_release(output int release_cycle);
        rst_n = 1'b1;
        release_cycle = cycle;
    endtask

    // STIMULUS
    int release_cycle, hold, due, change, rises, falls, low, presets;

    initial begin
        rst_n = 1'b0;
        quiet = 1'b1;
        interval = 3'd0;
        wait_until(4);
        started = 1'b1;

        // POWER-UP SEQUENCE
        check(preset && !cal && !ready, "preset in reset");
        reset_release(release_cycle);
        wait_cal_fall(400, "power-up");
        check_equal(preset_fall - release_cycle, 32, "PRESET length");
        check_equal(cal_rise - release_cycle, 32, "CAL start");
        check_equal(cal_fall - cal_rise, 256, "power-up CAL length");
        check_equal(ready_rise, cal_fall, "ready at the hold edge");
        check((cal_fall - release_cycle) * ClockPeriod > 70.0e3 && (cal_fall - release_cycle) * ClockPeriod < 70.5e3,
              "hold edge 70.3 ms after reset release");

        // INTERVAL CODE 0
        rises = cal_rises;
        low = ready_low_samples;
        repeat (8) begin
            wait_until(cycle + 2000);
            quiet = ~quiet;
        end
        quiet = 1'b1;
        wait_until(cycle + 8 * 2048);
        check_equal(cal_rises - rises, 0, "code 0: no recalibration");
        check_equal(ready_low_samples - low, 0, "code 0: ready stays high");

        // INTERVAL CODES 1 TO 7
        change = cycle;
        interval = 3'd1;
        wait_cal_rise(Step + 100, "code 0 to 1");
        check_equal(cal_rise - change, Step + Accept, "code 0 to 1: count starts at the change");
        presets = preset_rises;
        for (int n = 1; n <= 7; n++) begin
            interval = 3'(n);
            wait_cal_fall(100, $sformatf("code %0d", n));
            check_equal(cal_fall - cal_rise, 48, $sformatf("code %0d: recalibration CAL length", n));
            check_equal(ready_rise, cal_fall, $sformatf("code %0d: ready at the hold edge", n));
            wait_cal_rise(n * Step + 100, $sformatf("code %0d", n));
            check_equal(cal_rise - cal_fall, n * Step, $sformatf("code %0d: recalibration period", n));
            check_equal(ready_fall, cal_rise, $sformatf("code %0d: ready low in CAL", n));
        end
        check_equal(preset_rises - presets, 0, "recalibration without PRESET");

        // QUIET GATING AND RETRY
        // quiet is high between the due time and the first retry but low at both,
        // so the recalibration waits for the second retry.
        interval = 3'd2;
        wait_cal_fall(100, "retry");
        hold = cal_fall;
        due = hold + 2 * Step;
        rises = cal_rises;
        falls = ready_falls;
        wait_until(hold + 2200);
        quiet = 1'b0;
        wait_until(due + 200);
        quiet = 1'b1;
        wait_until(due + 700);
        quiet = 1'b0;
        wait_until(due + Retry + 300);
        quiet = 1'b1;
        wait_until(due + 2 * Retry - 1);
        check_equal(cal_rises - rises, 0, "no recalibration while quiet is low at the due time and first retry");
        check_equal(ready_falls - falls, 0, "ready high while a recalibration waits");
        wait_cal_rise(100, "retry");
        check_equal(cal_rise, due + 2 * Retry, "recalibration at the second retry");

        // OVERDUE
        wait_cal_fall(100, "overdue");
        hold = cal_fall;
        due = hold + 2 * Step;
        rises = cal_rises;
        wait_until(hold + 2200);
        quiet = 1'b0;
        wait_until(due + 2 * Step + 1500);
        check_equal(ready_fall, due + 2 * Step, "ready falls one interval after the missed due time");
        check(!ready && !cal, "overdue: ready and cal low");
        check_equal(cal_rises - rises, 0, "overdue: no recalibration while quiet is low");
        quiet = 1'b1;
        wait_cal_rise(Retry, "overdue");
        check_equal(cal_rise, due + 2 * Step + 2 * Retry, "overdue: recalibration at the next retry");
        rises = ready_rises;
        wait_cal_fall(300, "overdue");
        check_equal(cal_fall - cal_rise, 256, "overdue: full CAL length");
        check_equal(ready_rises - rises, 1, "overdue: ready rises once");
        check_equal(ready_rise, cal_fall, "overdue: ready back at the hold edge");

        // A recalibration that is due but not overdue stays short.
        hold = cal_fall;
        wait_cal_rise(2 * Step + 100, "after overdue");
        check_equal(cal_rise, hold + 2 * Step, "after overdue: recalibration one interval on");
        wait_cal_fall(100, "after overdue");
        check_equal(cal_fall - cal_rise, 48, "after overdue: short CAL length");

        // REPEAT WINDOW
        // quiet falls 2000 cycles after a recalibration's hold edge, inside the window,
        // then 2100 cycles after the next one, outside it.
        hold = cal_fall;
        wait_until(hold + 2000);
        quiet = 1'b0;
        wait_until(hold + 2500);
        change = cycle;
        quiet = 1'b1;
        wait_cal_rise(100, "repeat");
        check_equal(cal_rise, change + Sync, "repeat once quiet returns");
        wait_cal_fall(100, "repeat");
        hold = cal_fall;
        wait_until(hold + 2100);
        quiet = 1'b0;
        wait_until(hold + 2600);
        quiet = 1'b1;
        wait_cal_rise(2 * Step, "no repeat");
        check_equal(cal_rise, hold + 2 * Step, "no repeat after the window");

        // INTERVAL CHANGE
        // In hold from code 1 to 2: the count restarts at the change.
        interval = 3'd1;
        wait_cal_fall(100, "change");
        hold = cal_fall;
        wait_until(hold + 1000);
        change = cycle;
        interval = 3'd2;
        wait_cal_rise(3 * Step, "change");
        check_equal(cal_rise, change + Accept + 2 * Step, "change restarts the count");

        // From 2 to 3 while due: overdue one new interval after the change.
        wait_cal_fall(100, "change while due");
        hold = cal_fall;
        rises = cal_rises;
        wait_until(hold + 2200);
        quiet = 1'b0;
        wait_until(hold + 2 * Step + 600);
        change = cycle;
        interval = 3'd3;
        wait_until(change + Accept + 3 * Step + 10);
        check_equal(ready_fall, change + Accept + 3 * Step, "change while due: overdue one new interval later");
        check_equal(cal_rises - rises, 0, "change while due: no recalibration while quiet is low");

        // From 3 to 1 while overdue: ready stays low, retries from the change.
        rises = ready_rises;
        change = cycle;
        interval = 3'd1;
        wait_until(change + 100);
        quiet = 1'b1;
        wait_cal_rise(Retry + 100, "change while overdue");
        check_equal(ready_rises - rises, 0, "change while overdue: ready stays low");
        check_equal(cal_rise, change + Accept + Retry, "change while overdue: retry from the change");
        wait_cal_fall(300, "change while overdue");
        check_equal(cal_fall - cal_rise, 256, "change while overdue: full CAL length");
        check_equal(ready_rise, cal_fall, "change while overdue: ready at the hold edge");

        // A one-cycle 0 on the way from 3 to 4 while overdue is not taken.
        change = cycle;
        interval = 3'd3;
        wait_until(change + 2200);
        quiet = 1'b0;
        wait_until(change + Accept + 6 * Step + 10);
        check(!ready, "glitch: overdue before it");
        rises = ready_rises;
        interval = 3'd0;
        wait_until(cycle + 1);
        interval = 3'd4;
        wait_until(cycle + 200);
        check_equal(ready_rises - rises, 0, "glitch through code 0: ready stays low");

        // Code 0 turns recalibration off and ends the overdue state.
        change = cycle;
        interval = 3'd0;
        wait_until(change + 10);
        check(ready, "code 0 while overdue: ready");
        check_equal(ready_rise, change + Accept, "code 0 while overdue: ready rises");

        // RESET IN POWER-UP CAL
        wait_until(cycle + 10);
        rst_n = 1'b0;
        wait_until(cycle + 1);
        check(preset && !cal && !ready, "reset: preset at once");
        reset_release(release_cycle);
        wait_until(release_cycle + 100);
        check(cal, "reset in CAL: in CAL");
        rst_n = 1'b0;
        wait_until(cycle + 1);
        check(preset && !cal && !ready, "reset in CAL: preset at once");
        wait_until(cycle + 2);
        reset_release(release_cycle);
        wait_cal_fall(400, "reset in CAL");
        check_equal(preset_fall - release_cycle, 32, "reset in CAL: PRESET length");
        check_equal(cal_fall - release_cycle, 288, "reset in CAL: hold edge");

        // RESET IN A RECALIBRATION
        quiet = 1'b1;
        interval = 3'd1;
        wait_cal_rise(Step + 100, "reset in recalibration");
        wait_until(cal_rise + 20);
        rst_n = 1'b0;
        wait_until(cycle + 2);
        reset_release(release_cycle);
        wait_cal_fall(400, "reset in recalibration");
        check_equal(preset_fall - release_cycle, 32, "reset in recalibration: PRESET length");
        check_equal(cal_fall - cal_rise, 256, "reset in recalibration: full CAL after it");
        wait_cal_rise(Step + 100, "reset in recalibration");
        check_equal(cal_rise - cal_fall, Step, "reset in recalibration: next one an interval after the hold edge");

        $display("cycles simulated: %0d", cycle);
        $display("failures = %0d", failures);
        $finish;
    end

    // WATCHDOG
    initial begin
        #(400_000 * ClockPeriod);
        $display("FAIL watchdog: bench did not finish");
        $display("failures = %0d", failures + 1);
        $finish;
    end

endmodule
