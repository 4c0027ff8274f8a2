// Sinc3 decimator by 128

module decimator (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        bit_in,
    output logic [21:0] data,
    output logic        valid
);

    localparam int WIDTH = 22;

    logic [WIDTH-1:0] integrator1;
    logic [WIDTH-1:0] integrator2;
    logic [WIDTH-1:0] integrator3;
    logic [WIDTH-1:0] delay1, delay2, delay3;
    logic [WIDTH-1:0] comb1, comb2, comb3;
    logic [6:0]       phase;
    logic             sample;

    // integrate every modulator bit
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integrator1 <= '0;
            integrator2 <= '0;
            integrator3 <= '0;
        end else begin
            integrator1 <= integrator1 + {{(WIDTH - 1){1'b0}}, bit_in};
            integrator2 <= integrator2 + integrator1;
            integrator3 <= integrator3 + integrator2;
        end
    end

    // count the decimation phase
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            phase <= '0;
        else
            phase <= phase + 7'd1;
    end

    assign sample = phase == 7'd127;

    // difference at the output rate
    assign comb1 = integrator3 - delay1;
    assign comb2 = comb1 - delay2;
    assign comb3 = comb2 - delay3;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            delay1 <= '0;
            delay2 <= '0;
            delay3 <= '0;
            data   <= '0;
            valid  <= 1'b0;
        end else begin
            valid <= sample;
            if (sample) begin
                delay1 <= integrator3;
                delay2 <= comb1;
                delay3 <= comb2;
                data   <= comb3;
            end
        end
    end

endmodule
