// rico_dsm model testbench

`timescale 1ns / 1ps

module rico_dsm_model_tb;

    logic clk = 1'b0;
    logic d;
    real u = 0.0;

    integer cycles, tone_bin, record, file;
    real amplitude, level, rate;
    string path;

    rico_dsm_model dut (.clk(clk), .u(u), .d(d));

    initial begin
        // Read the stimulus
        if (!$value$plusargs("cycles=%d", cycles) || cycles < 1)
            $fatal(1, "rico_dsm_model_tb: plusarg +cycles is missing");
        if (!$value$plusargs("bits=%s", path))
            $fatal(1, "rico_dsm_model_tb: plusarg +bits is missing");
        if (!$value$plusargs("amplitude=%f", amplitude)) amplitude = 0.0;
        if (!$value$plusargs("level=%f", level)) level = 0.0;
        if (!$value$plusargs("tone_bin=%d", tone_bin)) tone_bin = 0;
        if (!$value$plusargs("record=%d", record)) record = cycles;
        rate = 2.0 * 3.14159265358979323846 * tone_bin / record;
        file = $fopen(path, "w");
        if (file == 0)
            $fatal(1, "rico_dsm_model_tb: cannot write %s", path);

        // Drive the input and write one bit a cycle after each decision
        for (integer n = 0; n < cycles; n++) begin
            u = level + amplitude * $sin(rate * n);
            #500 clk = 1'b1;
            #1 $fdisplay(file, "%0d", d);
            #499 clk = 1'b0;
        end
        $fclose(file);
        $finish;
    end

endmodule
