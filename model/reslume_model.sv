`timescale 1ns/1ps

// Noise streams of the real-number model
package reslume_noise;

    // murmur3 finaliser, so that the streams of one seed are unrelated
    function automatic integer stream_seed(input integer base, input integer stream);
        logic [31:0] x;
        x = base + stream * 32'h9e3779b9;
        x = x ^ (x >> 16);
        x = x * 32'h85ebca6b;
        x = x ^ (x >> 13);
        x = x * 32'hc2b2ae35;
        x = x ^ (x >> 16);
        return x;
    endfunction

endpackage

// Real-number model of the Reslume modulator
//
// Two delaying switched-capacitor integrators and a single-bit comparator,
// written as the charge equations of the circuit at the end of each phase.
// Int1 samples vin on phi1 (CLK high) and integrates on phi2, Int2 samples
// OTA1's output during phi2 and integrates it with its Cd2 DAC on phi1, and the
// comparator decides at the falling CLK edge. Every figure of the blocks comes
// from plusargs at time 0, with one name for each parameter-file entry and a
// noise seed (+seed).
module reslume_model #(
    parameter real CLOCK_HZ = 512.0e3
) (
    input  logic clk,
    input  logic run,
    input  logic int_rst,
    input  real  vin,
    output logic dout
);

    localparam real BOLTZMANN = 1.380649e-23;
    localparam real PI = 3.14159265358979;

    // Both switches of a phase are closed for the half period less the
    // non-overlap, which we take as 10 ns, between the 5 ns at ff_hot and the
    // 50 ns of dead time allowed at ss_cold.
    localparam real DEAD_TIME = 10.0e-9;

    // $dist_normal returns integers, so a unit normal is drawn at a deviation
    // of 1e6 and scaled
    localparam integer DRAW_SCALE = 1000000;

    // parameters
    real noise_temp_k, vrefp, vrefn;
    real cs1, ci1, cs2, ci2, cd2;
    real ota1_dc_gain, ota1_crossover_hz, ota1_slew_vps, ota1_swing_v, ota1_offset_v;
    real ota1_white_v2hz, ota1_noise_bw_hz;
    real ota2_dc_gain, ota2_crossover_hz, ota2_slew_vps, ota2_swing_v, ota2_offset_v;
    real ota2_white_v2hz, ota2_noise_bw_hz;
    real cmp_offset_v, cmp_noise_v;
    integer seed;

    // loop coefficients and derived figures
    real vref, a1, a2, b2;
    real pole1, gain1, pole2, gain2;
    real tau1, tau2;
    real sigma1, sigma2;
    integer seed1, seed2, seed_cmp;

    // states
    real v1, v2, vin_sample;
    real rise_time, fall_time;
    real flicker1, flicker2;

    function automatic real plusarg(input string name);
        real value;
        if (!$value$plusargs({name, "=%f"}, value))
            $fatal(1, "reslume_model: plusarg +%s=VALUE is missing", name);
        return value;
    endfunction

    function automatic real signed_ref(input logic bit_value);
        return bit_value ? vref : -vref;
    endfunction

    // Slewing, then linear settling with the loop's time constant
    // (Malcovati et al., Behavioral modeling of switched-capacitor sigma-delta
    // modulators, IEEE TCAS-I, 2003).
    function automatic real settle(input real start, input real target, input real duration,
                                   input real tau, input real slew);
        real step, direction, slew_time;
        step = target - start;
        direction = step < 0.0 ? -1.0 : 1.0;
        if (step * direction <= slew * tau)
            return target - step * $exp(-duration / tau);
        slew_time = step * direction / slew - tau;
        if (slew_time >= duration)
            return start + direction * slew * duration;
        return target - direction * slew * tau * $exp(-(duration - slew_time) / tau);
    endfunction

    function automatic real limit(input real value, input real swing);
        if (value > swing) return swing;
        if (value < -swing) return -swing;
        return value;
    endfunction

    function automatic real phase_time(input real since);
        real elapsed;
        if (since < 0.0) return 1.0;
        elapsed = $realtime * 1.0e-9 - since - DEAD_TIME;
        return elapsed > 0.0 ? elapsed : 0.0;
    endfunction

    initial begin
        noise_temp_k      = plusarg("noise_temp_k");
        vrefp             = plusarg("vrefp");
        vrefn             = plusarg("vrefn");
        cs1               = plusarg("cs1");
        ci1               = plusarg("ci1");
        cs2               = plusarg("cs2");
        ci2               = plusarg("ci2");
        cd2               = plusarg("cd2");
        ota1_dc_gain      = plusarg("ota1_dc_gain");
        ota1_crossover_hz = plusarg("ota1_crossover_hz");
        ota1_slew_vps     = plusarg("ota1_slew_vps");
        ota1_swing_v      = plusarg("ota1_swing_v");
        ota1_offset_v     = plusarg("ota1_offset_v");
        ota1_white_v2hz   = plusarg("ota1_white_v2hz");
        ota1_noise_bw_hz  = plusarg("ota1_noise_bw_hz");
        ota2_dc_gain      = plusarg("ota2_dc_gain");
        ota2_crossover_hz = plusarg("ota2_crossover_hz");
        ota2_slew_vps     = plusarg("ota2_slew_vps");
        ota2_swing_v      = plusarg("ota2_swing_v");
        ota2_offset_v     = plusarg("ota2_offset_v");
        ota2_white_v2hz   = plusarg("ota2_white_v2hz");
        ota2_noise_bw_hz  = plusarg("ota2_noise_bw_hz");
        cmp_offset_v      = plusarg("cmp_offset_v");
        cmp_noise_v       = plusarg("cmp_noise_v");
        if (!$value$plusargs("seed=%d", seed))
            $fatal(1, "reslume_model: plusarg +seed=N is missing");

        vref = vrefp - vrefn;
        a1 = cs1 / ci1;
        a2 = cs2 / ci2;
        b2 = cd2 / ci2;

        // finite gain: the virtual ground carries -vout/A, which every
        // capacitor on it sees
        pole1 = (1.0 + 1.0 / ota1_dc_gain) / (1.0 + (1.0 + a1) / ota1_dc_gain);
        gain1 = 1.0 / (1.0 + (1.0 + a1) / ota1_dc_gain);
        pole2 = (1.0 + 1.0 / ota2_dc_gain) / (1.0 + (1.0 + a2 + b2) / ota2_dc_gain);
        gain2 = 1.0 / (1.0 + (1.0 + a2 + b2) / ota2_dc_gain);

        tau1 = 1.0 / (2.0 * PI * ota1_crossover_hz);
        tau2 = 1.0 / (2.0 * PI * ota2_crossover_hz);

        // White noise at each integrator's input, one draw a cycle. Int1 adds
        // the kT/C of Cs1 in both phases (2kT/C differential each) and the
        // sampled OTA noise. Int2 adds Cs2 and Cd2 in both phases and OTA2's
        // noise, which every capacitor on its virtual ground carries.
        sigma1 = $sqrt(4.0 * BOLTZMANN * noise_temp_k / cs1 + ota1_white_v2hz * ota1_noise_bw_hz);
        sigma2 = $sqrt(a2 * a2 * 4.0 * BOLTZMANN * noise_temp_k / cs2
                       + b2 * b2 * 4.0 * BOLTZMANN * noise_temp_k / cd2
                       + (a2 + b2) * (a2 + b2) * ota2_white_v2hz * ota2_noise_bw_hz);

        seed1    = reslume_noise::stream_seed(seed, 1);
        seed2    = reslume_noise::stream_seed(seed, 2);
        seed_cmp = reslume_noise::stream_seed(seed, 3);

        v1 = 0.0;
        v2 = 0.0;
        vin_sample = 0.0;
        dout = 1'b0;
        rise_time = -1.0;
        fall_time = -1.0;
    end

    reslume_flicker #(.COEFFICIENT("ota1_flicker_v2"), .STREAM(4), .CLOCK_HZ(CLOCK_HZ))
        ota1_flicker (.clk, .run, .noise(flicker1));
    reslume_flicker #(.COEFFICIENT("ota2_flicker_v2"), .STREAM(5), .CLOCK_HZ(CLOCK_HZ))
        ota2_flicker (.clk, .run, .noise(flicker2));

    // end of phi1: Int2 has integrated Cs2 and its DAC, Cs1 holds vin, the
    // comparator decides. The reset clears the comparator's latch at once, as
    // its clear input does in the circuit, with or without the phases.
    always_ff @(negedge clk or posedge int_rst) begin : phi1_end
        real target, noise, settled;
        if (int_rst) begin
            v2 <= 0.0;
            dout <= 1'b0;
        end
        if (run && !clk) begin
            if (!int_rst) begin
                noise = sigma2 > 0.0 ? sigma2 * $dist_normal(seed2, 0, DRAW_SCALE) / 1.0e6 : 0.0;
                target = pole2 * v2 + gain2 * (a2 * v1 - b2 * signed_ref(dout)
                                               - (a2 + b2) * (ota2_offset_v + flicker2) + noise);
                settled = limit(settle(v2, target, phase_time(rise_time), tau2, ota2_slew_vps),
                                ota2_swing_v);
                noise = cmp_noise_v > 0.0 ? cmp_noise_v * $dist_normal(seed_cmp, 0, DRAW_SCALE) / 1.0e6 : 0.0;
                v2 <= settled;
                dout <= settled + cmp_offset_v + noise > 0.0;
            end
            vin_sample <= vin;
            fall_time <= $realtime * 1.0e-9;
        end
    end

    // end of phi2: Int1 has integrated Cs1 against VREF(D), and Cs2 holds
    // OTA1's output, which is v1 itself. An OTA offset is taken as the
    // differential virtual-ground voltage, which Cs1 carries against vin.
    always_ff @(posedge clk) begin : phi2_end
        real target, noise;
        if (run) begin
            if (int_rst) begin
                v1 <= 0.0;
            end else begin
                noise = sigma1 > 0.0 ? sigma1 * $dist_normal(seed1, 0, DRAW_SCALE) / 1.0e6 : 0.0;
                target = pole1 * v1 + gain1 * a1 * (vin_sample - signed_ref(dout)
                                                    - ota1_offset_v - flicker1 + noise);
                v1 <= limit(settle(v1, target, phase_time(fall_time), tau1, ota1_slew_vps),
                            ota1_swing_v);
            end
            rise_time <= $realtime * 1.0e-9;
        end
    end

endmodule

// Flicker noise with a one-sided PSD of K/f, K read from the plusarg named by
// COEFFICIENT
//
// We sum first-order relaxation sources with corners two a decade from 1 Hz,
// each of variance K ln(10^0.5), which gives K/f within 0.1 dB from 20 Hz to
// 2 kHz. A source whose corner is far below the clock is updated only every
// few cycles and held between updates, which keeps the number of random draws
// near four a cycle.
module reslume_flicker #(
    parameter COEFFICIENT = "ota1_flicker_v2",
    parameter integer STREAM = 0,
    parameter real CLOCK_HZ = 512.0e3
) (
    input  logic clk,
    input  logic run,
    output real  noise
);

    localparam integer STAGES = 10;
    localparam real PI = 3.14159265358979;
    localparam real LOWEST_HZ = 1.0;
    localparam real STEP = 3.16227766016838;

    // a source is drawn at least 32 times per radian of its corner
    localparam real OVERSAMPLING = 32.0;
    localparam integer DRAW_SCALE = 1000000;

    real coefficient;
    real state [0:STAGES-1];
    real pole [0:STAGES-1];
    real drive [0:STAGES-1];
    integer every [0:STAGES-1];
    integer count [0:STAGES-1];
    integer seed, base;

    initial begin : setup
        real corner, sigma, sum;
        integer stage;
        if (!$value$plusargs({COEFFICIENT, "=%f"}, coefficient))
            $fatal(1, "reslume_model: plusarg +%s=VALUE is missing", COEFFICIENT);
        if (!$value$plusargs("seed=%d", base))
            $fatal(1, "reslume_model: plusarg +seed=N is missing");
        seed = reslume_noise::stream_seed(base, STREAM);

        sigma = $sqrt(coefficient * $ln(STEP));
        corner = LOWEST_HZ;
        sum = 0.0;
        for (stage = 0; stage < STAGES; stage++) begin
            every[stage] = $rtoi(CLOCK_HZ / (OVERSAMPLING * 2.0 * PI * corner));
            if (every[stage] < 1) every[stage] = 1;
            pole[stage] = $exp(-2.0 * PI * corner * every[stage] / CLOCK_HZ);
            drive[stage] = sigma * $sqrt(1.0 - pole[stage] * pole[stage]);

            // start from the stationary distribution, so no warm-up is needed
            state[stage] = coefficient > 0.0 ? sigma * $dist_normal(seed, 0, DRAW_SCALE) / 1.0e6 : 0.0;
            count[stage] = 0;
            sum += state[stage];
            corner *= STEP;
        end
        noise = sum;
    end

    always_ff @(posedge clk) begin : update
        real sum;
        integer stage;
        if (run && coefficient > 0.0) begin
            sum = 0.0;
            for (stage = 0; stage < STAGES; stage++) begin
                count[stage] = count[stage] + 1;
                if (count[stage] >= every[stage]) begin
                    count[stage] = 0;
                    state[stage] = pole[stage] * state[stage]
                                   + drive[stage] * $dist_normal(seed, 0, DRAW_SCALE) / 1.0e6;
                end
                sum += state[stage];
            end
            noise <= sum;
        end
    end

endmodule
