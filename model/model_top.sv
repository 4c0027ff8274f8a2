// fluxsd model testbench

`timescale 1ns / 1fs

module model_top;

    localparam real CLOCK_HZ = 2.56e6;
    localparam real HALF_PERIOD_NS = 0.5e9 / CLOCK_HZ;
    localparam real TWO_PI = 6.283185307179586;

    logic               clk;
    logic               rst_n;
    logic signed [31:0] vin_nv;
    logic        [5:0]  ofs;
    logic        [4:0]  gain;
    logic               bit_out;
    logic        [21:0] data;
    logic               valid;

    fluxsd_model model (
        .clk(clk),
        .rst_n(rst_n),
        .vin_nv(vin_nv),
        .ofs(ofs),
        .gain(gain),
        .bit_out(bit_out)
    );

    decimator decimator (
        .clk(clk),
        .rst_n(rst_n),
        .bit_in(bit_out),
        .data(data),
        .valid(valid)
    );

    always #(HALF_PERIOD_NS) clk = ~clk;

    // read a numeric plusarg, fatal when it is given but does not parse
    task automatic real_plusarg(input string name, output bit given, output real value);
        string text;
        value = 0.0;
        given = $value$plusargs({name, "=%s"}, text);
        if (given && (!model.is_number(text) || $sscanf(text, "%f", value) != 1))
            $fatal(1, "model_top: +%s=%s is not a number", name, text);
    endtask

    // read a trim code written as binary digits, most significant first
    function automatic logic [5:0] code_plusarg(input string name, input int width, input logic [5:0] zero);
        string text;
        logic [5:0] code;
        if (!$value$plusargs({name, "=%s"}, text))
            return zero;
        if (text.len() != width)
            $fatal(1, "model_top: +%s=%s must be %0d binary digits", name, text, width);
        code = '0;
        for (int k = 0; k < width; k++) begin
            if (text[k] != "0" && text[k] != "1")
                $fatal(1, "model_top: +%s=%s must be %0d binary digits", name, text, width);
            code = {code[4:0], text[k] == "1"};
        end
        return code;
    endfunction

    function automatic logic signed [31:0] nanovolts(input real volts);
        if (volts > 2.0 || volts < -2.0)
            $fatal(1, "model_top: input of %g V is outside +-2 V", volts);
        return $rtoi(volts * 1.0e9 + ((volts < 0.0) ? -0.5 : 0.5));
    endfunction

    initial begin : run
        string bits_path, words_path;
        real vin, amplitude, frequency, count, volts;
        bit dc, tone_amplitude, tone_frequency, given;
        integer cycles, bits_file, words_file, words;

        clk = 1'b0;
        rst_n = 1'b0;
        vin_nv = '0;

        // read the stimulus
        real_plusarg("vin", dc, vin);
        real_plusarg("tone_amplitude", tone_amplitude, amplitude);
        real_plusarg("tone_frequency", tone_frequency, frequency);
        if (tone_amplitude != tone_frequency)
            $fatal(1, "model_top: a tone needs both +tone_amplitude= and +tone_frequency=");
        if (dc == tone_amplitude)
            $fatal(1, "model_top: give either +vin= or a tone");
        real_plusarg("cycles", given, count);
        if (!given)
            $fatal(1, "model_top: no +cycles= given");
        if (count < 1.0 || count > 2147483647.0 || count != $floor(count))
            $fatal(1, "model_top: +cycles= must be a positive integer");
        cycles = $rtoi(count);
        ofs = code_plusarg("ofs", 6, 6'b100000);
        gain = 5'(code_plusarg("gain", 5, 6'b010000));

        // open the outputs
        if (!$value$plusargs("bits=%s", bits_path) || !$value$plusargs("words=%s", words_path))
            $fatal(1, "model_top: both +bits= and +words= must be given");
        bits_file = $fopen(bits_path, "w");
        words_file = $fopen(words_path, "w");
        if (bits_file == 0 || words_file == 0)
            $fatal(1, "model_top: cannot open %s or %s", bits_path, words_path);

        // hold reset for two cycles, then release it between edges
        repeat (2) @(negedge clk);
        rst_n = 1'b1;

        // Drive each sample and record each bit half a cycle ahead of the rising edge that uses them,
        // and record each word half a cycle after the edge that made it.
        words = 0;
        for (int n = 0; n < cycles; n++) begin
            volts = dc ? vin : amplitude * $sin(TWO_PI * frequency * $itor(n) / CLOCK_HZ);
            vin_nv = nanovolts(volts);
            $fwrite(bits_file, "%0d", bit_out);
            if (valid) begin
                $fwrite(words_file, "%0d\n", data);
                words++;
            end
            @(negedge clk);
        end
        if (valid) begin
            $fwrite(words_file, "%0d\n", data);
            words++;
        end

        $fwrite(bits_file, "\n");
        $fclose(bits_file);
        $fclose(words_file);
        $display("model_top: %0d cycles, %0d words", cycles, words);
        $finish;
    end

endmodule
