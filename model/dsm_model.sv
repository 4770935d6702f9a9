// ============================================================
// dsm_model.sv -- real-number model of the modulator loop
// ============================================================

`timescale 1ns / 1ps

module dsm_model (
    input  logic clk,
    input  logic rst,
    input  real  u,
    output logic bit_out,
    output real  x1,
    output real  x2
);

    localparam real BOLTZMANN = 1.380649e-23;
    localparam real PI        = 3.14159265358979;
    localparam int  OCTAVES   = 13;

    // ------------------------------------------------------------ parameters
    // Read from the file named by +model_params. Every name below must be in it.
    real k1, k2;                         // loop coefficients
    real w_u, w_x1, w_x2;                // summer weights
    real summer_gain;                    // summer output over (u + 2 x1 + x2)/4
    real vref;                           // DAC level, differential
    real clock_hz, temp_k;
    real gain1, beta1, cs1_f;            // ota1 in its integrator, Cs1 a side
    real slew1_v_us, tau1_ns, window1_ns;
    real white1_v2hz, flicker1_v2, ugf1_hz;
    real gain2, beta2, cs2_f;
    real slew2_v_us, tau2_ns, window2_ns;
    real white2_v2hz, flicker2_v2, ugf2_hz;
    real csum_f;                         // summer capacitance a side
    real quant_offset_v;                 // threshold at the summer output
    real limit1_v, limit2_v;             // op-amp output range, differential
    integer seed;

    // ------------------------------------------------------------ derived terms
    real pole1, charge1, pole2, charge2;
    real sigma_ktc1, sigma_white1, gain_noise1;
    real sigma_ktc2, sigma_white2, gain_noise2;
    real sigma_sum;
    real flicker_a[OCTAVES], flicker_b1[OCTAVES], flicker_b2[OCTAVES];
    real flicker1_state[OCTAVES], flicker2_state[OCTAVES];

    // ------------------------------------------------------------ seeded Gaussian sequence
    // xorshift64*, so a run repeats exactly for one seed and simulator
    logic [63:0] random_state;

    function automatic real uniform();
        logic [63:0] product;
        random_state = random_state ^ (random_state >> 12);
        random_state = random_state ^ (random_state << 25);
        random_state = random_state ^ (random_state >> 27);
        product = random_state * 64'd2685821657736338717;
        return (real'(product[63:11]) + 0.5) / 9007199254740992.0;
    endfunction

    function automatic real normal();
        return $sqrt(-2.0 * $ln(uniform())) * $cos(2.0 * PI * uniform());
    endfunction

    // ------------------------------------------------------------ slew and settling
    // The output slews until its error is SR x tau, then settles exponentially.
    // What is left at the end of the window stays on the sampling capacitor.
    function automatic real settled(real start, real target, real slew_v_us, real tau_ns, real window_ns);
        real step, linear, slewing_ns, residual;
        step       = target - start;
        linear     = slew_v_us * 1e-3 * tau_ns;
        slewing_ns = ($abs(step) - linear) / (slew_v_us * 1e-3);
        if ($abs(step) <= linear)
            residual = step * $exp(-window_ns / tau_ns);
        else if (slewing_ns >= window_ns)
            residual = step - (step > 0 ? 1.0 : -1.0) * slew_v_us * 1e-3 * window_ns;
        else
            residual = (step > 0 ? 1.0 : -1.0) * linear * $exp(-(window_ns - slewing_ns) / tau_ns);
        return target - residual;
    endfunction

    function automatic real clip(real value, real limit);
        return value > limit ? limit : (value < -limit ? -limit : value);
    endfunction

    // ------------------------------------------------------------ parameter file
    task automatic read_parameters();
        string path, name;
        integer file, count;
        real value;
        if (!$value$plusargs("model_params=%s", path))
            $fatal(1, "dsm_model: no +model_params=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "dsm_model: cannot open %s", path);
        count = 0;
        while ($fscanf(file, "%s %f\n", name, value) == 2) begin
            count++;
            if      (name == "k1")             k1 = value;
            else if (name == "k2")             k2 = value;
            else if (name == "w_u")            w_u = value;
            else if (name == "w_x1")           w_x1 = value;
            else if (name == "w_x2")           w_x2 = value;
            else if (name == "summer_gain")    summer_gain = value;
            else if (name == "vref")           vref = value;
            else if (name == "clock_hz")       clock_hz = value;
            else if (name == "temp_k")         temp_k = value;
            else if (name == "gain1")          gain1 = value;
            else if (name == "beta1")          beta1 = value;
            else if (name == "cs1_f")          cs1_f = value;
            else if (name == "slew1_v_us")     slew1_v_us = value;
            else if (name == "tau1_ns")        tau1_ns = value;
            else if (name == "window1_ns")     window1_ns = value;
            else if (name == "white1_v2hz")    white1_v2hz = value;
            else if (name == "flicker1_v2")    flicker1_v2 = value;
            else if (name == "ugf1_hz")        ugf1_hz = value;
            else if (name == "gain2")          gain2 = value;
            else if (name == "beta2")          beta2 = value;
            else if (name == "cs2_f")          cs2_f = value;
            else if (name == "slew2_v_us")     slew2_v_us = value;
            else if (name == "tau2_ns")        tau2_ns = value;
            else if (name == "window2_ns")     window2_ns = value;
            else if (name == "white2_v2hz")    white2_v2hz = value;
            else if (name == "flicker2_v2")    flicker2_v2 = value;
            else if (name == "ugf2_hz")        ugf2_hz = value;
            else if (name == "csum_f")         csum_f = value;
            else if (name == "quant_offset_v") quant_offset_v = value;
            else if (name == "limit1_v")       limit1_v = value;
            else if (name == "limit2_v")       limit2_v = value;
            else if (name == "seed")           seed = $rtoi(value);
            else $fatal(1, "dsm_model: unknown parameter %s in %s", name, path);
        end
        if (!$feof(file))
            $fatal(1, "dsm_model: unreadable line after %0d parameters in %s", count, path);
        $fclose(file);
        if (count != 32)
            $fatal(1, "dsm_model: %0d parameters in %s, 32 expected", count, path);
    endtask

    initial begin
        read_parameters();
        random_state = 64'h9E3779B97F4A7C15 ^ 64'(seed);

        // finite gain: x[n+1] (1 + 1/(beta A)) = x[n] (1 + (1/beta - k)/A) + k (u - y)
        charge1 = k1 / (1.0 + 1.0 / (beta1 * gain1));
        pole1   = (1.0 + (1.0 / beta1 - k1) / gain1) / (1.0 + 1.0 / (beta1 * gain1));
        charge2 = k2 / (1.0 + 1.0 / (beta2 * gain2));
        pole2   = (1.0 + (1.0 / beta2 - k2) / gain2) / (1.0 + 1.0 / (beta2 * gain2));

        // kT/C of both phases and both sides, referred to each integrator's input
        sigma_ktc1 = $sqrt(4.0 * BOLTZMANN * temp_k / cs1_f);
        sigma_ktc2 = $sqrt(4.0 * BOLTZMANN * temp_k / cs2_f);
        sigma_sum  = $sqrt(4.0 * BOLTZMANN * temp_k / csum_f);

        // op-amp noise: the charge (Cs + Cp) vn is left on Ci each cycle, so it
        // reaches the input as vn (1/beta - 1)/k; white noise folds over the
        // closed-loop bandwidth, pi/2 times the loop's unity-gain frequency
        gain_noise1  = (1.0 / beta1 - 1.0) / k1;
        gain_noise2  = (1.0 / beta2 - 1.0) / k2;
        sigma_white1 = $sqrt(white1_v2hz * PI / 2.0 * ugf1_hz);
        sigma_white2 = $sqrt(white2_v2hz * PI / 2.0 * ugf2_hz);

        // 1/f noise as first-order sections an octave apart, 8 Hz to 32 kHz;
        // Kf ln 2 of variance in each gives Kf/f between them
        for (int i = 0; i < OCTAVES; i++) begin
            flicker_a[i]      = $exp(-2.0 * PI * 8.0 * (2.0 ** i) / clock_hz);
            flicker_b1[i]     = $sqrt((1.0 - flicker_a[i] ** 2) * flicker1_v2 * $ln(2.0));
            flicker_b2[i]     = $sqrt((1.0 - flicker_a[i] ** 2) * flicker2_v2 * $ln(2.0));
            flicker1_state[i] = 0.0;
            flicker2_state[i] = 0.0;
        end

        x1 = 0.0;
        x2 = 0.0;
        bit_out = 1'b0;
    end

    // ------------------------------------------------------------ one cycle
    real vsum, y, noise1, noise2, flicker1, flicker2, target1, target2;

    always @(negedge clk) begin
        // summer and quantizer, at the clk fall
        vsum    = summer_gain * (w_u * u + w_x1 * x1 + w_x2 * x2) / 4.0 + sigma_sum * normal();
        bit_out <= vsum > quant_offset_v;
        y       = vsum > quant_offset_v ? vref : -vref;

        // op-amp flicker
        flicker1 = 0.0;
        flicker2 = 0.0;
        for (int i = 0; i < OCTAVES; i++) begin
            flicker1_state[i] = flicker_a[i] * flicker1_state[i] + flicker_b1[i] * normal();
            flicker2_state[i] = flicker_a[i] * flicker2_state[i] + flicker_b2[i] * normal();
            flicker1 += flicker1_state[i];
            flicker2 += flicker2_state[i];
        end

        // input-referred noise of each integrator
        noise1 = sigma_ktc1 * normal() + gain_noise1 * (sigma_white1 * normal() + flicker1);
        noise2 = sigma_ktc2 * normal() + gain_noise2 * (sigma_white2 * normal() + flicker2);

        // integrators, delaying
        target1 = pole1 * x1 + charge1 * (u - y + noise1);
        target2 = pole2 * x2 + charge2 * (x1 + noise2);
        if (rst) begin
            x1 = 0.0;
            x2 = 0.0;
        end else begin
            x1 = clip(settled(x1, target1, slew1_v_us, tau1_ns, window1_ns), limit1_v);
            x2 = clip(settled(x2, target2, slew2_v_us, tau2_ns, window2_ns), limit2_v);
        end
    end

endmodule
