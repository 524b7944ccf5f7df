// Self-checking testbench of the trim register, a two-channel daisy chain and the model behind it
`timescale 1ns/1ps

// Icarus 13 cannot bind a string parameter of this module into the model's, so the file is a macro.
`ifndef MODEL_PARAMETERS
`define MODEL_PARAMETERS "tests/cases/model_tt.params"
`endif

module trim_ctrl_tb;

    localparam real FastPeriod = 20.0;
    localparam real SlowPeriod = 1000.0;
    localparam real ChainSkew = 1.0;
    localparam logic [4:0] MidCode = 5'd16;
    localparam int RandomLoads = 40;
    localparam int RandomChainLoads = 12;
    localparam int MessageLimit = 60;

    // tester pins
    // RST_N starts high and is pulled low later, because the register's reset acts on the falling
    // edge of RST_N. Held low from time zero, it leaves every output unknown until the first SCLK edge.
    logic sclk = 1'b0;
    logic sdi = 1'b0;
    logic supd = 1'b0;
    logic rst_n = 1'b1;
    real  period = FastPeriod;

    // single channel
    logic [4:0] trim;
    logic [4:0] gain;
    logic       sdo;

    trim_ctrl channel (
        .sclk(sclk), .sdi(sdi), .supd(supd), .rst_n(rst_n), .trim(trim), .gain(gain), .sdo(sdo)
    );

    // two chained channels, the second clocked late
    logic       late_sclk = 1'b0;
    logic [4:0] near_trim, near_gain, far_trim, far_gain;
    logic       near_sdo, far_sdo;

    always @(sclk) late_sclk <= #(ChainSkew) sclk;

    trim_ctrl near (
        .sclk(sclk), .sdi(sdi), .supd(supd), .rst_n(rst_n),
        .trim(near_trim), .gain(near_gain), .sdo(near_sdo)
    );

    trim_ctrl far (
        .sclk(late_sclk), .sdi(near_sdo), .supd(supd), .rst_n(rst_n),
        .trim(far_trim), .gain(far_gain), .sdo(far_sdo)
    );

    // models on the latches and on the expected codes
    real        vvar = 0.6;
    logic [4:0] direct_trim = MidCode;
    logic [4:0] direct_gain = MidCode;
    real        latched_phase, latched_s31, direct_phase, direct_s31;

    comshift_model #(.PARAMETERS(`MODEL_PARAMETERS)) latched_model (
        .vvar(vvar), .trim(trim), .gain(gain), .phase_deg(latched_phase), .s31_db(latched_s31)
    );

    comshift_model #(.PARAMETERS(`MODEL_PARAMETERS)) direct_model (
        .vvar(vvar), .trim(direct_trim), .gain(direct_gain),
        .phase_deg(direct_phase), .s31_db(direct_s31)
    );

    // check counting
    int failures = 0;
    int checks = 0;

    function automatic void check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            if (failures <= MessageLimit) $display("FAIL at %0.3f ns: %s", $realtime, what);
        end
    endfunction

    // scoreboard
    // Every bit that the tester shifts into the first register is kept, so the expected contents of
    // each register, each latch and each SDO come from this history alone and not from a copy of the RTL.
    bit history[$];
    logic [4:0] expected_trim = MidCode, expected_gain = MidCode;
    logic [4:0] expected_far_trim = MidCode, expected_far_gain = MidCode;

    function automatic bit history_bit(input int index);
        return (index >= 0 && index < history.size()) ? history[index] : 1'b0;
    endfunction

    function automatic logic [9:0] word_ending(input int last);
        logic [9:0] word = '0;
        for (int i = last - 9; i <= last; i++) word = {word[8:0], history_bit(i)};
        return word;
    endfunction

    // outputs known after reset
    bit reset_seen = 1'b0;
    wire [32:0] outputs = {trim, gain, sdo, near_trim, near_gain, near_sdo, far_trim, far_gain, far_sdo};

    always @(outputs) if (reset_seen) check(!$isunknown(outputs), $sformatf("unknown output %b", outputs));
    always @(sclk) if (reset_seen) check(!$isunknown(outputs), $sformatf("unknown output %b at an SCLK edge", outputs));

    // edge times
    int   clock_edges = 0;
    realtime last_rise = -1.0, last_fall = -1.0, last_late_rise = -1.0, last_late_fall = -1.0;

    always @(posedge sclk) begin clock_edges++; last_rise = $realtime; end
    always @(negedge sclk) begin clock_edges++; last_fall = $realtime; end
    always @(posedge late_sclk) last_late_rise = $realtime;
    always @(negedge late_sclk) last_late_fall = $realtime;

    // SDO timing
    always @(sdo) if (reset_seen && rst_n) check($realtime == last_fall, "sdo changed away from the falling SCLK edge");
    always @(near_sdo) if (reset_seen && rst_n) check($realtime == last_fall, "near sdo changed away from the falling SCLK edge");
    always @(far_sdo) if (reset_seen && rst_n) check($realtime == last_late_fall, "far sdo changed away from its falling SCLK edge");

    // latches move only on an update edge
    always @(trim or gain or near_trim or near_gain)
        if (reset_seen && rst_n) check(supd && $realtime == last_rise, "a latch changed away from an update edge");
    always @(far_trim or far_gain)
        if (reset_seen && rst_n) check(supd && $realtime == last_late_rise, "a far latch changed away from its update edge");

    // SDO value and scoreboard update, sampled as SCLK rises
    always @(posedge sclk) begin
        if (reset_seen && rst_n) begin
            int shifts;
            shifts = history.size();
            check(sdo === history_bit(shifts - 10),
                  $sformatf("sdo %b is not the bit shifted in ten clocks earlier", sdo));
            check(near_sdo === history_bit(shifts - 10), "near sdo is not the bit shifted in ten clocks earlier");
            check(far_sdo === history_bit(shifts - 20), "far sdo is not the bit shifted in twenty clocks earlier");
            if (supd) begin
                {expected_trim, expected_gain} = word_ending(shifts - 1);
                {expected_far_trim, expected_far_gain} = word_ending(shifts - 11);
            end else begin
                history.push_back(sdi);
            end
        end
    end

    always @(negedge rst_n) begin
        history.delete();
        expected_trim = MidCode;
        expected_gain = MidCode;
        expected_far_trim = MidCode;
        expected_far_gain = MidCode;
    end

    task automatic check_latches(input string when);
        check(trim === expected_trim && gain === expected_gain,
              $sformatf("%s: channel holds %0d/%0d, expected %0d/%0d", when, trim, gain, expected_trim, expected_gain));
        check(near_trim === expected_trim && near_gain === expected_gain,
              $sformatf("%s: near channel holds %0d/%0d, expected %0d/%0d", when, near_trim, near_gain,
                        expected_trim, expected_gain));
        check(far_trim === expected_far_trim && far_gain === expected_far_gain,
              $sformatf("%s: far channel holds %0d/%0d, expected %0d/%0d", when, far_trim, far_gain,
                        expected_far_trim, expected_far_gain));
    endtask

    // tester cycle
    // SDI and SUPD change a quarter period after the falling edge, half a period away from the
    // rising edge. The latches are read after the late clock has risen too.
    task automatic clock_cycle(input bit data, input bit update);
        #(period / 4) sdi = data;
        supd = update;
        #(period / 4) sclk = 1'b1;
        #(ChainSkew + 1.0) check_latches(update ? "after an update edge" : "while shifting");
        #(period / 2 - ChainSkew - 1.0) sclk = 1'b0;
    endtask

    task automatic shift_word(input logic [9:0] word);
        for (int i = 9; i >= 0; i--) clock_cycle(word[i], 1'b0);
    endtask

    task automatic update();
        clock_cycle(1'b0, 1'b1);
        #(period / 4) supd = 1'b0;
        #(period / 4);
    endtask

    task automatic load(input logic [4:0] trim_code, input logic [4:0] gain_code);
        shift_word({trim_code, gain_code});
        update();
        check(trim === trim_code && gain === gain_code,
              $sformatf("load %0d/%0d left %0d/%0d", trim_code, gain_code, trim, gain));
    endtask

    task automatic load_chain(input logic [4:0] far_trim_code, input logic [4:0] far_gain_code,
                              input logic [4:0] near_trim_code, input logic [4:0] near_gain_code);
        shift_word({far_trim_code, far_gain_code});
        shift_word({near_trim_code, near_gain_code});
        update();
        check(near_trim === near_trim_code && near_gain === near_gain_code,
              $sformatf("chain load left the near channel at %0d/%0d, expected %0d/%0d",
                        near_trim, near_gain, near_trim_code, near_gain_code));
        check(far_trim === far_trim_code && far_gain === far_gain_code,
              $sformatf("chain load left the far channel at %0d/%0d, expected %0d/%0d",
                        far_trim, far_gain, far_trim_code, far_gain_code));
    endtask

    task automatic check_reset_state(input string when);
        check(!$isunknown(outputs), $sformatf("%s: unknown output %b", when, outputs));
        check(trim === MidCode && gain === MidCode, $sformatf("%s: channel codes %0d/%0d", when, trim, gain));
        check(near_trim === MidCode && near_gain === MidCode, $sformatf("%s: near codes %0d/%0d", when, near_trim, near_gain));
        check(far_trim === MidCode && far_gain === MidCode, $sformatf("%s: far codes %0d/%0d", when, far_trim, far_gain));
        check(sdo === 1'b0 && near_sdo === 1'b0 && far_sdo === 1'b0,
              $sformatf("%s: sdo %b %b %b", when, sdo, near_sdo, far_sdo));
    endtask

    // reset with SCLK idle low, away from any edge
    task automatic pulse_reset();
        #(period / 4) rst_n = 1'b0;
        #5 check_reset_state("during reset");
        #10 rst_n = 1'b1;
        #5 check_reset_state("after reset release");
    endtask

    // model checks
    function automatic bit finite(input real value);
        return value == value && value < 1.0e30 && value > -1.0e30;
    endfunction

    real first_phase, first_s31;
    bit model_moved = 1'b0, model_sampled = 1'b0;

    task automatic check_model(input logic [4:0] trim_code, input logic [4:0] gain_code);
        real vvar_points[5] = '{0.0, 0.3, 0.6, 0.9, 1.2};
        direct_trim = trim_code;
        direct_gain = gain_code;
        foreach (vvar_points[i]) begin
            vvar = vvar_points[i];
            #1;
            check(finite(latched_phase) && finite(latched_s31) && finite(direct_phase) && finite(direct_s31),
                  $sformatf("model output not finite at codes %0d/%0d, V_VAR %0.1f: %g deg %g dB, %g deg %g dB",
                            trim_code, gain_code, vvar, latched_phase, latched_s31, direct_phase, direct_s31));
            check(latched_phase == direct_phase && latched_s31 == direct_s31,
                  $sformatf("model behind the latches differs at codes %0d/%0d, V_VAR %0.1f: %g/%g against %g/%g",
                            trim_code, gain_code, vvar, latched_phase, latched_s31, direct_phase, direct_s31));
            if (!model_sampled) begin
                first_phase = direct_phase;
                first_s31 = direct_s31;
                model_sampled = 1'b1;
            end else if (direct_phase != first_phase || direct_s31 != first_s31) begin
                model_moved = 1'b1;
            end
        end
        vvar = 0.6;
    endtask

    // sequence
    int seed = 20261223;
    int parameter_file;
    logic [4:0] random_codes[4];

    initial begin
        parameter_file = $fopen(`MODEL_PARAMETERS, "r");
        check(parameter_file != 0, {"model parameter file ", `MODEL_PARAMETERS, " cannot be read"});
        if (parameter_file != 0) $fclose(parameter_file);

        // reset test
        #10 rst_n = 1'b0;
        #5 check(clock_edges == 0, "SCLK moved before the reset test");
        check_reset_state("reset asserted before any clock");
        reset_seen = 1'b1;
        #10 rst_n = 1'b1;
        #5 check(clock_edges == 0, "SCLK moved before the reset test ended");
        check_reset_state("reset released before any clock");
        check_model(MidCode, MidCode);

        // chosen loads
        load(5'd0, 5'd0);
        load(5'd31, 5'd31);
        load(5'd31, 5'd0);
        load(5'd0, 5'd31);
        load(5'd21, 5'd10);
        load(5'd10, 5'd21);
        load(5'd1, 5'd30);
        load(5'd16, 5'd16);
        load(5'd17, 5'd15);

        // random loads
        repeat (RandomLoads) load($random(seed), $random(seed));

        // update with nothing shifted
        update();
        check_latches("after a second update");

        // half a word, then update
        load(5'd9, 5'd22);
        for (int i = 0; i < 5; i++) clock_cycle(i[0], 1'b0);
        update();
        check(trim === 5'd22 && gain === 5'd10, $sformatf("half-word update left %0d/%0d", trim, gain));

        // slow SCLK
        period = SlowPeriod;
        load(5'd12, 5'd19);
        load(5'd27, 5'd4);
        period = FastPeriod;

        // reset after loads, with the clock idle
        load(5'd3, 5'd29);
        pulse_reset();

        // reset in the middle of a word
        for (int i = 0; i < 6; i++) clock_cycle(1'b1, 1'b0);
        pulse_reset();
        for (int i = 0; i < 9; i++) clock_cycle(1'b1, 1'b0);
        check(sdo === 1'b0, "register not cleared by the reset in the middle of a word");
        clock_cycle(1'b1, 1'b0);
        update();
        check(trim === 5'd31 && gain === 5'd31, "load after a reset in the middle of a word");

        // one 20-bit load into the chain
        pulse_reset();
        load_chain(5'd31, 5'd0, 5'd0, 5'd31);
        load_chain(5'd21, 5'd10, 5'd10, 5'd21);
        load_chain(5'd1, 5'd2, 5'd3, 5'd4);
        load_chain(5'd16, 5'd16, 5'd30, 5'd1);
        repeat (RandomChainLoads) begin
            foreach (random_codes[i]) random_codes[i] = $random(seed);
            load_chain(random_codes[0], random_codes[1], random_codes[2], random_codes[3]);
        end

        // model behind the latches
        load(5'd0, 5'd0);
        check_model(5'd0, 5'd0);
        load(5'd31, 5'd31);
        check_model(5'd31, 5'd31);
        load(5'd5, 5'd27);
        check_model(5'd5, 5'd27);
        load(5'd24, 5'd8);
        check_model(5'd24, 5'd8);
        check(model_moved, "model outputs never moved with V_VAR or code, so its parameters were not read");

        #(period);
        check(!$isunknown(outputs), "unknown output at the end");
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // Bound the run in simulated time; a run that ends here prints no count and fails its bench.
    initial begin
        #1ms;
        $display("watchdog: the sequence did not finish");
        $finish;
    end

endmodule
