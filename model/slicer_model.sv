// Real-number model of the slicer: offset and trim, regeneration delay and input noise.
`timescale 1ps/1fs

module slicer_model (
    input  real        vin,       // inp - inn, V
    input  logic       clk,
    input  logic       short_en,  // shunt switch on: the preamp sees 0 V
    input  logic       iso,       // series switches open
    input  logic       half,      // rounding cell, 0 search, 1 final
    input  logic [5:0] trim,      // offset binary, 32 = mid
    output logic       dout
);

    // PER-SAMPLE VALUES
    // Set at run time through the tasks below (or by hierarchical assignment), so that one
    // Icarus run can step through many samples. Offsets and weights in V, times in ps.
    real    vos       = 0.0;      // input-referred offset at code 32, half = 0
    real    w [0:5]   = '{1.0e-3, 2.0e-3, 4.0e-3, 8.0e-3, 16.0e-3, 32.0e-3};  // bits 0 to 5
    real    wh        = 0.5e-3;   // rounding cell
    real    noise_rms = 0.0;
    integer seed      = 1;
    real    t0_ps     = 250.0;    // delay at the reference overdrive
    real    tau_ps    = 30.0;
    real    vref      = 10.0e-3;
    real    t_min_ps  = 0.0;      // floor at large overdrive
    real    t_cap_ps  = 400.0;    // latest output edge of a resolved decision

    task automatic set_trim(input real vos_v, input real w0, input real w1, input real w2,
                            input real w3, input real w4, input real w5, input real wh_v);
        vos  = vos_v;
        w[0] = w0;
        w[1] = w1;
        w[2] = w2;
        w[3] = w3;
        w[4] = w4;
        w[5] = w5;
        wh   = wh_v;
    endtask

    task automatic set_delay(input real t0, input real tau, input real vref_v,
                             input real t_min, input real t_cap);
        t0_ps    = t0;
        tau_ps   = tau;
        vref     = vref_v;
        t_min_ps = t_min;
        t_cap_ps = t_cap;
    endtask

    task automatic set_noise(input real rms_v, input integer seed_value);
        noise_rms = rms_v;
        seed      = seed_value;
    endtask

    // OFFSET AT A CODE
    // Vos(c, h) = vos + sum of w_k * (b_k(c) - b_k(32)) + wh * h; a set bit raises Vos.
    function automatic real vos_at(input logic [5:0] code, input logic h);
        real v;
        v = vos - w[5] + (h ? wh : 0.0);
        for (int k = 0; k < 6; k++)
            if (code[k]) v = v + w[k];
        return v;
    endfunction

    // REGENERATION DELAY
    // t = t0 + tau * ln(vref / |v|) from the clock's rising edge; a negative value means the
    // latch would not resolve before precharge.
    function automatic real delay_ps(input real overdrive);
        real t;
        if (overdrive == 0.0) return -1.0;
        t = t0_ps + tau_ps * $ln(vref / (overdrive < 0.0 ? -overdrive : overdrive));
        if (t < t_min_ps) t = t_min_ps;
        if (t > t_cap_ps) return -1.0;
        return t;
    endfunction

    // DECISION
    // Joined or isolated inputs give the preamp 0 V; noise is one Gaussian draw a decision.
    real overdrive, noise, t_out;

    initial dout = 1'b0;

    always @(posedge clk) begin
        noise = 0.0;
        if (noise_rms > 0.0) noise = noise_rms * $dist_normal(seed, 0, 1000000) / 1.0e6;
        overdrive = ((short_en || iso) ? 0.0 : vin) + vos_at(trim, half) + noise;
        t_out = delay_ps(overdrive);
        if (t_out >= 0.0) dout <= #(t_out) (overdrive > 0.0);
    end

endmodule
