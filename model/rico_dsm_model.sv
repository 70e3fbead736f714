// rico_dsm real-number loop model

module rico_dsm_model (
    input  logic clk,
    input  real  u,
    output logic d
);

    // Loop parameters, fitted per corner from the block runs
    real beta, alpha, dac, gamma, g, full_scale;
    real offset1, offset2, offset3;
    real noise1, noise2;
    integer seed;

    // Loop state
    real vi, v2, bit_value, n1, n2;
    logic started;

    // Read every parameter from the plusargs and stop on a missing one
    task automatic need(input string name, output real value);
        if (!$value$plusargs({name, "=%f"}, value))
            $fatal(1, "rico_dsm_model: plusarg +%s is missing", name);
    endtask

    initial begin
        need("beta", beta);
        need("alpha", alpha);
        need("dac", dac);
        need("gamma", gamma);
        need("g", g);
        need("full_scale", full_scale);
        need("offset1", offset1);
        need("offset2", offset2);
        need("offset3", offset3);
        need("noise1", noise1);
        need("noise2", noise2);
        if (!$value$plusargs("seed=%d", seed))
            $fatal(1, "rico_dsm_model: plusarg +seed is missing");
        vi = 0.0;
        v2 = 0.0;
        d = 1'b0;
        started = 1'b0;
    end

    // Draw a unit Gaussian in millionths, because $dist_normal returns an integer
    function automatic real gaussian();
        return $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    // One cycle of the loop equations
    // The DAC weight dac is fitted with its sign, so a reversed DAC runs the loop open. The first
    // cycle has no decision yet and connects no reference, as the latch holds D = DB = 0 until then.
    always @(posedge clk) begin
        bit_value = started ? (d ? 1.0 : -1.0) : 0.0;
        n1 = noise1 * gaussian();
        n2 = noise2 * gaussian();
        vi = beta * vi - alpha * (u + offset1 + n1 - dac * full_scale * bit_value);
        v2 = gamma * v2 - g * (vi + offset2 + n2);
        d <= (v2 + offset3 > 0.0);
        started <= 1'b1;
    end

endmodule
