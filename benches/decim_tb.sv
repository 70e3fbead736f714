// rico_decim testbench

`timescale 1ns / 1ps

module decim_tb;

    localparam int RATIO = 128;
    localparam int TAPS = 3 * RATIO - 2;
    localparam int HISTORY = 64 * RATIO;
    localparam longint MID_SCALE = 1 << 20;
    localparam longint MAX_CYCLES = 400000;

    // Allow 0.4 % of full scale against the input level, far above the residue of a second-order loop
    localparam longint LEVEL_TOLERANCE = 4096;

    typedef enum {DSM, RANDOM, ONES, ZEROS} source_t;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        rdy = 1'b0;
    logic        bit_in = 1'bx;
    logic [21:0] data;
    logic        valid;

    rico_decim dut (
        .clk   (clk),
        .rst_n (rst_n),
        .rdy   (rdy),
        .\bit  (bit_in),
        .data  (data),
        .valid (valid)
    );

    always #500 clk = ~clk;

    // Reference filter and bench state
    longint  taps [TAPS];
    bit      history [HISTORY];
    int      samples;
    int      words;
    logic    model_meta, model_sync;
    logic    expected_valid;
    longint  expected_data;
    bit      reset_seen;
    longint  cycles;
    int      failures;
    int      unknown_outputs;
    int      checked_words;
    int      first_valid_words;
    int      coding_checks;
    int      reports;

    // Bit source
    source_t source = DSM;
    real     level = 0.0;
    real     state1, state2;
    logic    source_on = 1'b0;
    logic [30:0] lfsr = 31'h2a5f0c93;

    // Build the sinc3 impulse response from three boxcars
    function automatic void build_taps();
        longint once [RATIO];
        longint twice [2 * RATIO - 1];
        longint sum;
        foreach (once[i]) once[i] = 1;
        foreach (twice[i]) twice[i] = 0;
        foreach (taps[i]) taps[i] = 0;
        for (int i = 0; i < RATIO; i++)
            for (int j = 0; j < RATIO; j++)
                twice[i + j] += once[i] * once[j];
        for (int i = 0; i < 2 * RATIO - 1; i++)
            for (int j = 0; j < RATIO; j++)
                taps[i + j] += twice[i] * once[j];
        sum = 0;
        foreach (taps[i]) sum += taps[i];
        if (sum != (longint'(1) << 21)) begin
            $display("decim_tb: ERROR tap sum %0d", sum);
            failures++;
        end
    endfunction

    // Convolve the burst history up to the last sample
    function automatic longint reference(int last);
        longint acc = 0;
        for (int j = 0; j < TAPS && j <= last; j++)
            acc += taps[j] * history[last - j];
        return acc - MID_SCALE;
    endfunction

    function automatic longint as_signed(logic [21:0] word);
        return longint'($signed(word));
    endfunction

    // Reduce instead of calling $isunknown, which Icarus mis-evaluates inside an if on a concatenation
    function automatic bit unknown(logic [22:0] word);
        return (^word) === 1'bx;
    endfunction

    task automatic fail(string message);
        failures++;
        if (reports < 20) begin
            $display("decim_tb: FAIL at cycle %0d: %s", cycles, message);
            reports++;
        end
    endtask

    // Follow the synchroniser and the word count, one clock at a time
    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            reset_seen     = 1'b1;
            model_meta     = 1'b0;
            model_sync     = 1'b0;
            samples        = 0;
            words          = 0;
            expected_valid = 1'b0;
            expected_data  = 0;
        end else begin
            cycles++;
            if (model_sync) begin
                if (samples >= HISTORY) begin
                    $display("decim_tb: ERROR burst longer than the history");
                    $finish;
                end
                history[samples] = bit_in;
                samples++;
                if (samples % RATIO == 0) begin
                    words++;
                    if (words >= 3) begin
                        if (!expected_valid) first_valid_words++;
                        expected_valid = 1'b1;
                        expected_data  = reference(samples - 1);
                        checked_words++;
                    end
                end
            end else begin
                samples        = 0;
                words          = 0;
                expected_valid = 1'b0;
                expected_data  = 0;
            end
            model_sync = model_meta;
            model_meta = rdy;
            if (cycles > MAX_CYCLES) begin
                $display("decim_tb: ERROR cycle limit reached");
                $finish;
            end
        end

    // Compare the outputs between clock edges
    always @(negedge clk)
        if (reset_seen) begin
            if (unknown({data, valid})) begin
                unknown_outputs++;
                fail($sformatf("unknown output data=%h valid=%b", data, valid));
            end else begin
                if (valid !== expected_valid)
                    fail($sformatf("valid %b, expected %b after %0d words", valid, expected_valid, words));
                if (as_signed(data) != expected_data)
                    fail($sformatf("data %0d, expected %0d after %0d words", as_signed(data), expected_data, words));
            end
        end

    // Drive the next bit half a clock ahead of its sampling edge
    always @(negedge clk) begin : source_step
        real feedback;
        if (!source_on) begin
            bit_in <= 1'bx;
        end else begin
            case (source)

                // Second-order loop
                DSM: begin
                    bit_in   <= state2 >= 0.0;
                    feedback  = state2 >= 0.0 ? 1.0 : -1.0;
                    state1    = state1 + level - feedback;
                    state2    = state2 + state1 - 2.0 * feedback;
                end
                RANDOM: begin
                    bit_in <= lfsr[0];
                    lfsr   <= {lfsr[29:0], lfsr[30] ^ lfsr[27]};
                end
                ONES:   bit_in <= 1'b1;
                ZEROS:  bit_in <= 1'b0;
            endcase
        end
    end

    task automatic wait_cycles(int count);
        repeat (count) @(posedge clk);
    endtask

    // Release rdy a fraction of a clock after an edge
    task automatic wake(int offset_ns);
        @(posedge clk);
        #(offset_ns);
        state1    = 0.0;
        state2    = 0.0;
        source_on = 1'b1;
        rdy       = 1'b1;
    endtask

    // Keep the bits known until the synchroniser has seen rdy fall, then drive them unknown
    task automatic sleep(int offset_ns);
        @(posedge clk);
        #(offset_ns);
        rdy = 1'b0;
        wait_cycles(3);
        source_on = 1'b0;
    endtask

    // Run until the bench is a given number of samples into a word
    task automatic run_to(int word, int phase);
        @(negedge clk);
        while (!(model_sync && samples == word * RATIO + phase)) @(negedge clk);
    endtask

    // Check the settled output coding against a fixed value
    task automatic check_coding(longint value, string name);
        if (!valid) begin
            fail({name, ": valid low"});
        end else begin
            coding_checks++;
            if (as_signed(data) != value)
                fail($sformatf("%s: data %0d, expected %0d", name, as_signed(data), value));
        end
    endtask

    task automatic check_level(string name);
        longint target = longint'(level * MID_SCALE);
        coding_checks++;
        if (!valid || as_signed(data) > target + LEVEL_TOLERANCE || as_signed(data) < target - LEVEL_TOLERANCE)
            fail($sformatf("%s: data %0d, expected about %0d", name, as_signed(data), target));
    endtask

    initial begin : stimulus
        int bursts;
        bursts = 0;
        build_taps();

        // Hold reset with an unknown bit
        $display("decim_tb: reset test");
        #200 rst_n = 1'b0;
        #1;
        if (unknown({data, valid}) || data !== '0 || valid !== 1'b0) begin
            unknown_outputs++;
            fail("outputs not cleared by reset");
        end
        wait_cycles(3);
        #300 rst_n = 1'b1;
        wait_cycles(10);

        // Check full scale
        $display("decim_tb: full-scale words");
        source = ONES;
        wake(250);
        run_to(4, 2);
        check_coding(MID_SCALE, "all ones");
        bursts++;
        sleep(400);
        wait_cycles(5);
        source = ZEROS;
        wake(650);
        run_to(4, 2);
        check_coding(-MID_SCALE, "all zeros");
        bursts++;
        sleep(100);
        wait_cycles(4);

        // Sleep before the first valid word
        $display("decim_tb: sleeps inside the unsettled words");
        source = RANDOM;
        for (int word = 0; word < 3; word++) begin
            wake(300 + 100 * word);
            run_to(word, 77);
            sleep(700);
            wait_cycles(3 + word);
        end

        // Drop rdy for a single clock edge
        $display("decim_tb: rdy low for one clock");
        source = DSM;
        level  = -0.3;
        wake(400);
        run_to(3, 60);
        bursts++;
        #300 rdy = 1'b0;
        #1000 rdy = 1'b1;
        run_to(4, 5);
        bursts++;
        sleep(200);
        wait_cycles(3);

        // Enter a sleep at every phase of the word count
        $display("decim_tb: sleeps at each of the %0d word phases", RATIO);
        for (int phase = 0; phase < RATIO; phase++) begin
            if (phase % 4 == 3) source = RANDOM;
            else source = DSM;
            level  = -0.7 + 1.4 * phase / (RATIO - 1);
            wake(100 + 100 * (phase % 9));
            if (source == DSM) begin
                run_to(3, 1);
                check_level($sformatf("phase %0d", phase));
            end
            run_to(4 + phase % 3, phase);
            bursts++;
            sleep(50 + 100 * (phase % 9));
            wait_cycles(1 + phase % 5);
            if (phase % 16 == 15)
                $display("decim_tb: phase %0d, %0d words checked, %0d failures",
                         phase, checked_words, failures);
        end

        // Reset in the middle of a word
        $display("decim_tb: reset while valid");
        source = DSM;
        level  = 0.25;
        wake(500);
        run_to(3, 40);
        bursts++;
        #300 rst_n = 1'b0;
        #1;
        if (data !== '0 || valid !== 1'b0) fail("outputs not cleared by a reset while valid");
        rdy = 1'b0;
        source_on = 1'b0;
        wait_cycles(2);
        #100 rst_n = 1'b1;
        wake(200);
        run_to(5, 10);
        bursts++;
        sleep(100);
        wait_cycles(4);

        // Report
        if (first_valid_words != bursts)
            fail($sformatf("%0d bursts reached a valid word, expected %0d", first_valid_words, bursts));
        $display("decim_tb: cycles %0d", cycles);
        $display("decim_tb: checked_words %0d", checked_words);
        $display("decim_tb: coding_checks %0d", coding_checks);
        $display("decim_tb: failures %0d", failures);
        $display("decim_tb: unknown_outputs %0d", unknown_outputs);
        $display("decim_tb: done");
        $finish;
    end

endmodule
