// Decimator bench top

module decimator_top (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               use_model,
    input  logic               bit_drive,
    input  logic signed [31:0] vin_nv,
    output logic               bit_held,
    output logic [21:0]        data,
    output logic               valid
);

    logic model_bit;

    fluxsd_model model (
        .clk     (clk),
        .rst_n   (rst_n),
        .vin_nv  (vin_nv),
        .ofs     (6'b100000),
        .gain    (5'b10000),
        .bit_out (model_bit)
    );

    // Hold the bit from the falling edge, as the modulator's own output does, so that the
    // decimator never samples it in the same time step as the model updates it.
    always_ff @(negedge clk)
        bit_held <= use_model ? model_bit : bit_drive;

    decimator dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .bit_in (bit_held),
        .data   (data),
        .valid  (valid)
    );

endmodule
