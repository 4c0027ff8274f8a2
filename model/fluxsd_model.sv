// fluxsd real-number model

module fluxsd_model (
    input  logic               clk,
    input  logic               rst_n,
    input  logic signed [31:0] vin_nv,
    input  logic        [5:0]  ofs,
    input  logic        [4:0]  gain,
    output logic               bit_out
);

    localparam int COUNT = 18;
    localparam real TWO_PI = 6.283185307179586;
    localparam real UNIFORM_SCALE = 1.0 / 9007199254740992.0;

    string names [COUNT] = '{"a1", "c", "d", "pole1", "pole2", "vref", "offset", "gain_error",
                             "ofs_step_pos", "ofs_step_neg", "gain_step_pos", "gain_step_neg",
                             "tau1", "slew1", "active1", "comp_offset", "noise", "seed"};
    real values [COUNT];

    real a1, c, d, pole1, pole2, vref;
    real offset, gain_error, ofs_step_pos, ofs_step_neg, gain_step_pos, gain_step_neg;
    real tau1, slew1, active1, comp_offset, noise;
    integer seed;

    real u, v, ofs_trim, gain_trim, e, s1, x1, x2;
    logic [63:0] state;

    // accept a sign, digits, a fraction and an exponent, nothing else
    function automatic bit is_number(input string text);
        int position, digits, exponent_digits;
        position = 0;
        digits = 0;
        exponent_digits = 1;
        if (position < text.len() && (text[position] == "+" || text[position] == "-"))
            position++;
        while (position < text.len() && text[position] >= "0" && text[position] <= "9") begin
            position++;
            digits++;
        end
        if (position < text.len() && text[position] == ".") begin
            position++;
            while (position < text.len() && text[position] >= "0" && text[position] <= "9") begin
                position++;
                digits++;
            end
        end
        if (position < text.len() && (text[position] == "e" || text[position] == "E")) begin
            position++;
            exponent_digits = 0;
            if (position < text.len() && (text[position] == "+" || text[position] == "-"))
                position++;
            while (position < text.len() && text[position] >= "0" && text[position] <= "9") begin
                position++;
                exponent_digits++;
            end
        end
        return digits > 0 && exponent_digits > 0 && position == text.len();
    endfunction

    // read the parameters once
    initial begin : load
        string path, line, word, name, number;
        integer file, line_number, count, index, k;
        byte character;
        real value;
        logic [COUNT-1:0] seen;

        if (!$value$plusargs("params=%s", path))
            $fatal(1, "fluxsd_model: no +params= file given");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "fluxsd_model: cannot open parameter file %s", path);

        seen = '0;
        line_number = 0;
        while ($fgets(line, file) > 0) begin
            line_number++;

            // Split the line into words. A carriage return is compared as a number, because Icarus has
            // no \r escape.
            count = 0;
            word = "";
            name = "";
            number = "";
            for (k = 0; k <= line.len(); k++) begin
                character = (k < line.len()) ? line[k] : " ";
                if (character == " " || character == "\t" || character == "\n" || character == 8'd13) begin
                    if (word.len() > 0) begin
                        if (count == 0)
                            name = word;
                        else if (count == 1)
                            number = word;
                        count++;
                        word = "";
                    end
                end else begin
                    word = {word, string'(character)};
                end
            end
            if (count == 0 || name[0] == "#")
                continue;

            // store a name and number pair
            if (count != 2 || !is_number(number) || $sscanf(number, "%f", value) != 1)
                $fatal(1, "fluxsd_model: %s:%0d: expected a name and a number, got %s", path, line_number, line);
            index = -1;
            for (k = 0; k < COUNT; k++)
                if (names[k] == name)
                    index = k;
            if (index < 0)
                $fatal(1, "fluxsd_model: %s:%0d: unknown parameter %s", path, line_number, name);
            if (seen[index])
                $fatal(1, "fluxsd_model: %s:%0d: parameter %s given twice", path, line_number, name);
            values[index] = value;
            seen[index] = 1'b1;
        end
        $fclose(file);

        for (k = 0; k < COUNT; k++)
            if (!seen[k])
                $fatal(1, "fluxsd_model: %s: parameter %s is missing", path, names[k]);

        a1 = values[0];
        c = values[1];
        d = values[2];
        pole1 = values[3];
        pole2 = values[4];
        vref = values[5];
        offset = values[6];
        gain_error = values[7];
        ofs_step_pos = values[8];
        ofs_step_neg = values[9];
        gain_step_pos = values[10];
        gain_step_neg = values[11];
        tau1 = values[12];
        slew1 = values[13];
        active1 = values[14];
        comp_offset = values[15];
        noise = values[16];

        // reject values that the equations cannot use
        if (vref <= 0.0 || tau1 <= 0.0 || slew1 <= 0.0 || active1 <= 0.0 || noise < 0.0)
            $fatal(1, "fluxsd_model: %s: vref, tau1, slew1 and active1 must be positive and noise not negative", path);
        if (values[17] < 0.0 || values[17] > 2147483647.0 || values[17] != $floor(values[17]))
            $fatal(1, "fluxsd_model: %s: seed must be an integer from 0 to 2147483647", path);
        seed = $rtoi(values[17]);
        state = splitmix(64'(seed));
    end

    // Scramble the seed with splitmix64. Its finalizer maps only zero to zero, so no seed from 0 to
    // 2^31 - 1 can leave xorshift stuck at zero.
    function automatic logic [63:0] splitmix(input logic [63:0] seed_value);
        logic [63:0] z;
        z = seed_value + 64'h9E3779B97F4A7C15;
        z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
        z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
        return z ^ (z >> 31);
    endfunction

    function automatic logic [63:0] xorshift(input logic [63:0] x);
        x = x ^ (x << 13);
        x = x ^ (x >> 7);
        x = x ^ (x << 17);
        return x;
    endfunction

    // draw a uniform sample in (0, 1) from the top 53 bits
    function automatic real uniform(input logic [63:0] x);
        return (real'(x >> 11) + 0.5) * UNIFORM_SCALE;
    endfunction

    // slew at slew1 until the remaining step is slew1 tau1, then settle with tau1
    function automatic real settle(input real step);
        real size, slewing, remaining;
        size = (step < 0.0) ? -step : step;
        if (size <= slew1 * tau1)
            return step * (1.0 - $exp(-active1 / tau1));
        slewing = (size - slew1 * tau1) / slew1;
        if (slewing >= active1)
            remaining = size - slew1 * active1;
        else
            remaining = slew1 * tau1 * $exp(-(active1 - slewing) / tau1);
        return (step < 0.0) ? step + remaining : step - remaining;
    endfunction

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            x1 = 0.0;
            x2 = 0.0;
            bit_out <= 1'b0;
        end else begin
            u = $itor(vin_nv) * 1.0e-9;
            v = bit_out ? 1.0 : -1.0;

            // apply both trims by sign and magnitude
            ofs_trim = $itor(ofs[4:0]) * (ofs[5] ? ofs_step_pos : ofs_step_neg);
            gain_trim = $itor(gain[3:0]) * (gain[4] ? gain_step_pos : gain_step_neg);

            // draw a Gaussian sample (Box-Muller)
            state = xorshift(state);
            e = $sqrt(-2.0 * $ln(uniform(state)));
            state = xorshift(state);
            e = e * $cos(TWO_PI * uniform(state));

            // update the loop
            s1 = a1 * (u + offset + ofs_trim - v * vref / (1.0 + gain_error + gain_trim)) + a1 * noise * e;
            // OTA1's outputs start each active phase at vcmo, so the whole output settles
            x1 = settle(pole1 * x1 + s1);
            x2 = pole2 * x2 + c * x1 - d * v * vref;
            bit_out <= (x2 + comp_offset >= 0.0);
        end
    end

endmodule
