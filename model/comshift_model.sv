// comshift real-number model: S31 at the tone frequency from the load reflection and the circulator
`timescale 1ns / 1ps

module comshift_model #(parameter string PARAMETERS = "") (
    input  real        vvar,
    input  logic [4:0] trim,
    input  logic [4:0] gain,
    output real        phase_deg,
    output real        s31_db
);

    localparam real PI = 3.14159265358979323846;
    localparam int MAX_POINTS = 64;

    // characterisation
    real frequency, z0;
    real s31c_re, s31c_im, s21_re, s21_im, s32_re, s32_im, s22_re, s22_im;
    int held_code, held_gain;
    int points;
    real table_vvar [0:MAX_POINTS-1];
    real table_c [0:MAX_POINTS-1];
    real table_r [0:MAX_POINTS-1];
    real code_l [0:31];
    real code_r [0:31];
    real gain_l [0:31];
    real gain_r [0:31];
    bit ready = 0;

    // complex arithmetic
    task automatic cmul(input real ar, input real ai, input real br, input real bi,
                        output real yr, output real yi);
        yr = ar * br - ai * bi;
        yi = ar * bi + ai * br;
    endtask

    task automatic cdiv(input real ar, input real ai, input real br, input real bi,
                        output real yr, output real yi);
        real den;
        den = br * br + bi * bi;
        if (den == 0.0) $fatal(1, "comshift_model: division by zero");
        yr = (ar * br + ai * bi) / den;
        yi = (ai * br - ar * bi) / den;
    endtask

    function automatic real cabs(input real ar, input real ai);
        return $sqrt(ar * ar + ai * ai);
    endfunction

    function automatic real carg_deg(input real ar, input real ai);
        return $atan2(ai, ar) * 180.0 / PI;
    endfunction

    // tables over V_VAR, linear between points and held at the ends
    function automatic real over_vvar(input real v, input bit capacitance);
        int k;
        real share;
        if (v <= table_vvar[0]) return capacitance ? table_c[0] : table_r[0];
        if (v >= table_vvar[points-1]) return capacitance ? table_c[points-1] : table_r[points-1];
        k = 0;
        while (v > table_vvar[k+1]) k++;
        share = (v - table_vvar[k]) / (table_vvar[k+1] - table_vvar[k]);
        if (capacitance) return table_c[k] + share * (table_c[k+1] - table_c[k]);
        return table_r[k] + share * (table_r[k+1] - table_r[k]);
    endfunction

    // parameter file
    task automatic load(input string file);
        int fd, count, index, number;
        string line, key, extra;
        real first, second, third;
        bit seen_end;
        bit [7:0] seen_terms;
        bit [31:0] seen_codes, seen_gains;
        fd = $fopen(file, "r");
        if (fd == 0) $fatal(1, "comshift_model: cannot open parameter file '%s'", file);
        number = 0;
        points = 0;
        seen_end = 0;
        seen_terms = 0;
        seen_codes = 0;
        seen_gains = 0;
        frequency = 0.0;
        z0 = 0.0;
        while ($fgets(line, fd)) begin
            number++;
            key = "";
            count = $sscanf(line, "%s", key);
            if (count < 1 || key.len() == 0 || key.substr(0, 0) == "#") continue;
            if (seen_end) $fatal(1, "comshift_model: %s line %0d follows the end line", file, number);
            if (key == "frequency" || key == "z0") begin
                count = $sscanf(line, "%s %f %s", key, first, extra);
                if (count != 2 || first <= 0.0) $fatal(1, "comshift_model: %s line %0d garbled", file, number);
                if (key == "frequency") frequency = first;
                else z0 = first;
            end else if (key == "s31" || key == "s21" || key == "s32" || key == "s22") begin
                count = $sscanf(line, "%s %f %f %s", key, first, second, extra);
                if (count != 3) $fatal(1, "comshift_model: %s line %0d garbled", file, number);
                if (key == "s31") begin s31c_re = first; s31c_im = second; seen_terms[0] = 1; end
                else if (key == "s21") begin s21_re = first; s21_im = second; seen_terms[1] = 1; end
                else if (key == "s32") begin s32_re = first; s32_im = second; seen_terms[2] = 1; end
                else begin s22_re = first; s22_im = second; seen_terms[3] = 1; end
            end else if (key == "held") begin
                count = $sscanf(line, "%s %d %d %s", key, held_code, held_gain, extra);
                if (count != 3 || held_code < 0 || held_code > 31 || held_gain < 0 || held_gain > 31)
                    $fatal(1, "comshift_model: %s line %0d garbled", file, number);
                seen_terms[4] = 1;
            end else if (key == "vvar") begin
                count = $sscanf(line, "%s %f %f %f %s", key, first, second, third, extra);
                if (count != 4 || second <= 0.0 || points == MAX_POINTS)
                    $fatal(1, "comshift_model: %s line %0d garbled", file, number);
                if (points > 0 && first <= table_vvar[points-1])
                    $fatal(1, "comshift_model: %s line %0d: V_VAR must rise from line to line", file, number);
                table_vvar[points] = first;
                table_c[points] = second;
                table_r[points] = third;
                points++;
            end else if (key == "code" || key == "gain") begin
                count = $sscanf(line, "%s %d %f %f %s", key, index, first, second, extra);
                if (count != 4 || index < 0 || index > 31)
                    $fatal(1, "comshift_model: %s line %0d garbled", file, number);
                if (key == "code") begin
                    if (seen_codes[index])
                        $fatal(1, "comshift_model: %s line %0d garbled", file, number);
                    code_l[index] = first;
                    code_r[index] = second;
                    seen_codes[index] = 1;
                end else begin
                    if (seen_gains[index]) $fatal(1, "comshift_model: %s line %0d garbled", file, number);
                    gain_l[index] = first;
                    gain_r[index] = second;
                    seen_gains[index] = 1;
                end
            end else if (key == "end") begin
                seen_end = 1;
            end else begin
                $fatal(1, "comshift_model: %s line %0d: unknown key '%s'", file, number, key);
            end
        end
        $fclose(fd);

        // A truncated file must not pass, so every group and the end line are required.
        if (!seen_end) $fatal(1, "comshift_model: %s has no end line", file);
        if (frequency == 0.0 || z0 == 0.0 || seen_terms != 8'h1f)
            $fatal(1, "comshift_model: %s lacks the frequency, z0, held codes or a circulator term", file);
        if (points < 2) $fatal(1, "comshift_model: %s needs at least two V_VAR points", file);
        if (~seen_codes != 0 || ~seen_gains != 0)
            $fatal(1, "comshift_model: %s needs all 32 phase and gain codes", file);
    endtask

    initial begin
        string file;
        file = PARAMETERS;
        void'($value$plusargs("parameters=%s", file));
        if (file.len() == 0) $fatal(1, "comshift_model: no parameter file given");
        load(file);
        ready = 1;
    end

    // load and cascade
    // R and L are measured at the held codes over V_VAR, and the code tables add their own step
    // from the held codes, so the model is exact where it was characterised.
    always @(vvar, trim, gain, ready) begin
        real w, l, c, r, x;
        real num_re, num_im, den_re, den_im, g_re, g_im;
        real loop_re, loop_im, path_re, path_im, t_re, t_im, s_re, s_im;
        // Icarus 13 reports every concatenation as unknown to $isunknown, so the codes are checked by reduction.
        if (ready && (^trim) !== 1'bx && (^gain) !== 1'bx) begin
            w = 2.0 * PI * frequency;
            c = over_vvar(vvar, 1);
            l = code_l[trim] + gain_l[gain];
            r = over_vvar(vvar, 0) + (code_r[trim] - code_r[held_code]) + (gain_r[gain] - gain_r[held_gain]);
            x = w * l - 1.0 / (w * c);

            // G = (ZL - Z0) / (ZL + Z0)
            num_re = r - z0;
            num_im = x;
            den_re = r + z0;
            den_im = x;
            cdiv(num_re, num_im, den_re, den_im, g_re, g_im);

            // S31 = S31c + S21 S32 G / (1 - S22 G)
            cmul(s22_re, s22_im, g_re, g_im, loop_re, loop_im);
            cmul(s21_re, s21_im, s32_re, s32_im, path_re, path_im);
            cmul(path_re, path_im, g_re, g_im, path_re, path_im);
            cdiv(path_re, path_im, 1.0 - loop_re, -loop_im, t_re, t_im);
            s_re = s31c_re + t_re;
            s_im = s31c_im + t_im;

            phase_deg = carg_deg(s_re, s_im);
            s31_db = 20.0 * $log10(cabs(s_re, s_im));
        end
    end

endmodule
