// Calibration sequencer of the Heron readout: power-up calibration, then recalibration while quiet.
`timescale 1us / 1ns

module heron_seq (
    input  logic       clk,       // 4.096 kHz
    input  logic       rst_n,
    input  logic       quiet,     // asynchronous, from the motion logic
    input  logic [2:0] interval,  // asynchronous, 0.5 s a step, 0 disables recalibration
    output logic       preset,
    output logic       cal,
    output logic       ready
);

    localparam int unsigned PresetCycles = 32;
    localparam int unsigned CalCycles    = 256;
    localparam int unsigned RecalCycles  = 48;
    localparam int unsigned WindowCycles = 2048;  // 0.5 s after a recalibration's hold edge

    typedef enum logic [1:0] {
        StPreset = 2'd0,
        StCal    = 2'd1,
        StHold   = 2'd2
    } state_t;

    state_t      state;
    logic [14:0] count;          // cycles in PRESET or CAL, or since the hold edge
    logic        recal;          // recalibration CAL or its window
    logic        full;           // CAL of 256 cycles, at power-up or once overdue
    logic        redo;           // quiet fell in the window
    logic [2:0]  code;           // interval in use
    logic        quiet_meta, quiet_sync;
    logic [2:0]  interval_meta, interval_sync, interval_last;

    // SYNCHRONISERS
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            quiet_meta    <= 1'b0;
            quiet_sync    <= 1'b0;
            interval_meta <= '0;
            interval_sync <= '0;
            interval_last <= '0;
        end else begin
            quiet_meta    <= quiet;
            quiet_sync    <= quiet_meta;
            interval_meta <= interval;
            interval_sync <= interval_meta;
            interval_last <= interval_sync;
        end
    end

    // INTERVAL
    // A new code is taken only after two equal samples. The three bits leave their
    // synchronisers independently, so a step from 3 to 4 can show 0 for one cycle,
    // which would switch recalibration off and raise an overdue ready.
    logic        change;
    logic [14:0] period, late, next_period, next_late, moved;

    assign change      = (interval_sync == interval_last) && (interval_sync != code);
    assign period      = {1'b0, code, 11'd0};
    assign late        = {code, 12'd0};
    assign next_period = {1'b0, interval_sync, 11'd0};
    assign next_late   = {interval_sync, 12'd0};

    // A change restarts the count. A request that is due keeps waiting for quiet, retried
    // every 1024 cycles from the change, and becomes overdue one new interval later. An
    // overdue one keeps ready low until a recalibration has run. Code 0 drops both.
    always_comb begin
        if (code == 3'd0 || interval_sync == 3'd0 || count < period) moved = '0;
        else if (count < late) moved = next_period;
        else moved = next_late;
    end

    // HOLD TIMING
    // In hold, count runs from 0 at the hold edge. From one interval on a request is due
    // and tried every 1024 cycles, and from two intervals on it is overdue. The overdue
    // count then wraps from 2P + 1023 back to 2P, which keeps the retry phase. A
    // recalibration that starts overdue runs the full 256-cycle CAL, because after long
    // motion the hold pair can sit further off than a short CAL is sized to bring back.
    logic [14:0] next;
    logic        due, retry, overdue, start;

    assign next    = count + 15'd1;
    assign due     = (code != 3'd0) && (next >= period);
    assign retry   = (next[9:0] == 10'd0);
    assign overdue = (code != 3'd0) && (count >= late);
    assign start   = quiet_sync && !change && (code != 3'd0) && (redo || (due && retry));

    // STATE AND CYCLE COUNT
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= StPreset;
            count <= '0;
            recal <= 1'b0;
            full  <= 1'b1;
            redo  <= 1'b0;
            code  <= '0;
        end else begin
            if (change) code <= interval_sync;

            case (state)
                StPreset: begin
                    if (count == 15'(PresetCycles - 1)) begin
                        state <= StCal;
                        count <= '0;
                    end else begin
                        count <= next;
                    end
                end

                StCal: begin
                    if (count == 15'(full ? CalCycles - 1 : RecalCycles - 1)) begin
                        state <= StHold;
                        count <= '0;
                    end else begin
                        count <= next;
                    end
                end

                default: begin
                    if (recal && !quiet_sync) redo <= 1'b1;
                    if (count == 15'(WindowCycles - 1)) recal <= 1'b0;

                    if (change) begin
                        count <= moved;
                    end else if (code == 3'd0) begin
                        count <= '0;
                        recal <= 1'b0;
                        redo  <= 1'b0;
                    end else if (start) begin
                        state <= StCal;
                        count <= '0;
                        recal <= 1'b1;
                        full  <= overdue;
                        redo  <= 1'b0;
                    end else if (overdue && retry) begin
                        count <= late;
                    end else begin
                        count <= next;
                    end
                end
            endcase
        end
    end

    // OUTPUTS
    assign preset = (state == StPreset);
    assign cal    = (state == StCal);
    assign ready  = (state == StHold) && !overdue;

endmodule
