// Calibration sequencer of the Heron readout: power-up preset, calibration, then hold.
`timescale 1us / 1ns

module heron_seq (
    input  logic       clk,       // 4.096 kHz
    input  logic       rst_n,
    input  logic       quiet,     // recalibration request gate, not used by the power-up sequence
    input  logic [2:0] interval,  // recalibration interval, not used by the power-up sequence
    output logic       preset,
    output logic       cal,
    output logic       ready
);

    localparam int unsigned PresetCycles = 32;
    localparam int unsigned CalCycles    = 256;

    typedef enum logic [1:0] {
        StPreset = 2'd0,
        StCal    = 2'd1,
        StHold   = 2'd2
    } state_t;

    state_t     state;
    logic [7:0] count;
    logic [7:0] last;

    assign last = (state == StPreset) ? 8'(PresetCycles - 1) : 8'(CalCycles - 1);

    // STATE AND CYCLE COUNT
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= StPreset;
            count <= '0;
        end else if (state != StHold) begin
            if (count == last) begin
                state <= state_t'((state == StPreset) ? StCal : StHold);
                count <= '0;
            end else begin
                count <= count + 8'd1;
            end
        end
    end

    // OUTPUTS
    assign preset = (state == StPreset);
    assign cal    = (state == StCal);
    assign ready  = (state == StHold);

endmodule
