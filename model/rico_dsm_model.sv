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

    // Read every parameter from the plusargs and stop on a missing one
    task automatic need(input string name, output real value);
        if (!$value$plusargs({name, "=%f"}, value))
            $fatal(1, "rico_dsm_model: plusarg +%s is missing", name);
    endtask

    // Start from the hold: integrators parked at VCM, latch preset to D = 1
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
        d = 1'b1;
    end

    // Draw a unit Gaussian in millionths, because $dist_normal returns an integer
    function automatic real gaussian();
        return $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    // Decide, then run one cycle of the loop equations
    // The comparator decides as phase 2 starts, and the DAC applies the decision in the same
    // phase 2, so the first decision meets V2 at its parked level and reaches Vi at once. There
    // the StrongARM is metastable: release runs at +0.25 FS resolved it to D = 1 at ss_cold and
    // ff_hot and to D = 0 at tt. A tie keeps the latch's state, which is the preset D = 1, as
    // the comparator alone keeps it at every corner.
    // The comparator's memory of its last decision is below 0.25 mV at every corner (comparator
    // bench), against 13 to 15 mV rms of V2 and steps of about 6 mV rms a cycle in the model at
    // -6 dBFS, so the model carries none.
    // The DAC weight dac is fitted with its sign, so a reversed DAC runs the loop open.
    always @(posedge clk) begin
        d = (v2 + offset3 > 0.0) || (v2 + offset3 == 0.0 && d);
        bit_value = d ? 1.0 : -1.0;
        n1 = noise1 * gaussian();
        n2 = noise2 * gaussian();
        vi = beta * vi - alpha * (u + offset1 + n1 - dac * full_scale * bit_value);
        v2 = gamma * v2 - g * (vi + offset2 + n2);
    end

endmodule
