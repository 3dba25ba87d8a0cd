// ------------------------------------------------------------------------------
// channel_tb.sv   self-checking testbench of the channel model
// ------------------------------------------------------------------------------
module channel_tb;
    timeunit 1ns;
    timeprecision 1ps;

    real        charge          = 0.0;
    logic       strike          = 1'b0;
    logic       strike_residual = 1'b0;
    logic [3:0] trim            = 4'd8;
    logic       pd              = 1'b1;
    real        out, out_residual;

    integer passed    = 0;
    integer failed    = 0;
    integer nonfinite = 0;

    // the main instance, and one whose pole-zero copies run 2% strong
    channel dut (
        .charge (charge),
        .strike (strike),
        .trim   (trim),
        .pd     (pd),
        .out    (out)
    );

    channel residual (
        .charge (charge),
        .strike (strike_residual),
        .trim   (trim),
        .pd     (pd),
        .out    (out_residual)
    );

    function automatic real seconds();
        return $realtime / 1s;
    endfunction

    function automatic logic finite(input real x);
        return x > -1e300 && x < 1e300;
    endfunction

    function automatic real magnitude(input real x);
        return x < 0.0 ? -x : x;
    endfunction

    function automatic real tau_at(input integer code);
        return dut.tau_unit / (dut.k0 + code);
    endfunction

    task automatic check(input string name, input logic ok, input string what);
        if (ok) begin
            passed = passed + 1;
            $display("PASS %s", name);
        end else begin
            failed = failed + 1;
            $display("FAIL %s: %s", name, what);
        end
    endtask

    task automatic wait_until(input real time_s);
        if (time_s * 1s < $realtime)
            $fatal(1, "channel_tb: %g s has passed already", time_s);
        #(time_s * 1s - $realtime);
    endtask

    // Strike and follow out for span seconds. Samples sit half a step after
    // the model's updates, so each one holds the update just before it.
    task automatic pulse(input real q, input logic on_residual, input real span,
                         output real peak, output real peak_time);
        real start;

        start  = seconds();
        charge = q;
        strike = 1'b1;
        if (on_residual)
            strike_residual = 1'b1;
        #0.5;
        strike          = 1'b0;
        strike_residual = 1'b0;

        peak      = -1.0;
        peak_time = 0.0;
        while (seconds() < start + span) begin
            #1;
            if (out - dut.baseline > peak) begin
                peak      = out - dut.baseline;
                peak_time = seconds() - 0.5e-9 - start;
            end
        end
    endtask

    always @(out or out_residual)
        if (!finite(out) || !finite(out_residual))
            nonfinite = nonfinite + 1;

    initial begin
        string residual_file;
        real   peak, peak_time, deviation, expected, elapsed, tail, ratio, remaining;
        real   peak_small, time_code0, time_code15, peak_1fc, peak_30fc, v;
        real   t_enable, residual_tail, residual_expected;
        logic  ok;

        if (!$value$plusargs("residual=%s", residual_file))
            $fatal(1, "channel_tb: no second parameter file, give +residual=FILE");
        #1ps residual.load(residual_file);

        // ------------------------------------------------------------------------------
        // Power-down
        // ------------------------------------------------------------------------------

        wait_until(2e-6);
        check("powerdown_level", out == dut.pd_level && out_residual == dut.pd_level,
              $sformatf("out %g V, pd_level %g V", out, dut.pd_level));

        wait_until(3e-6);
        charge = 30e-15;
        strike = 1'b1;
        #0.5 strike = 1'b0;
        deviation = 0.0;
        ok = 1'b1;
        repeat (5000) begin
            #1;
            deviation = deviation + magnitude(out - dut.pd_level);
            ok        = ok && dut.q_in == 0.0 && dut.y[dut.n] == 0.0;
        end
        check("powerdown_strike", deviation == 0.0 && ok,
              $sformatf("out moved by %g V in all, states cleared %0d", deviation, ok));

        // ------------------------------------------------------------------------------
        // Wake-up
        // ------------------------------------------------------------------------------

        wait_until(10e-6);
        pd = 1'b0;
        t_enable = seconds();

        // a strike inside wake_delay is lost, so out follows the wake-up level
        wait_until(t_enable + dut.wake_delay / 2.0);
        charge = 30e-15;
        strike = 1'b1;
        #0.5 strike = 1'b0;
        deviation = 0.0;
        repeat (6000) begin
            #1;
            elapsed   = seconds() - 0.5e-9 - t_enable - dut.wake_delay;
            expected  = dut.baseline + dut.wake_step * $exp(-(elapsed > 0.0 ? elapsed : 0.0) / dut.wake_tau);
            deviation = deviation > magnitude(out - expected) ? deviation : magnitude(out - expected);
        end
        check("wake_strike_lost", deviation < 10e-6,
              $sformatf("out left the wake-up level by %g V", deviation));

        wait_until(t_enable + dut.wake_delay + 10.0 * dut.wake_tau);
        check("wake_settled", magnitude(out - dut.baseline) < 10e-6,
              $sformatf("out is %g V from baseline", out - dut.baseline));

        // ------------------------------------------------------------------------------
        // Small pulse at code 8
        // ------------------------------------------------------------------------------

        wait_until(50e-6);
        pulse(0.1e-15, 1'b0, 8e-6, peak_small, peak_time);
        expected = dut.gain * dut.ratio_cap * 0.1e-15;
        check("peak_small", magnitude(peak_small / expected - 1.0) < 0.015,
              $sformatf("peak %g V, expected %g V", peak_small, expected));
        expected = (dut.poles - 1.0) * tau_at(8) + dut.tau_rise;
        check("peaking_time", magnitude(peak_time / expected - 1.0) < 0.05,
              $sformatf("peaking time %g s, expected %g s", peak_time, expected));

        // ------------------------------------------------------------------------------
        // Trim span
        // ------------------------------------------------------------------------------

        // The input rise adds about tau_rise to every peaking time, so it is taken
        // off before the ratio.
        wait_until(60e-6);
        trim = 4'd0;
        wait_until(61e-6);
        pulse(0.1e-15, 1'b0, 10e-6, peak, time_code0);
        trim = 4'd15;
        wait_until(75e-6);
        pulse(0.1e-15, 1'b0, 8e-6, peak, time_code15);
        trim = 4'd8;
        expected = (dut.k0 + 15.0) / dut.k0;
        ratio = (time_code0 - dut.tau_rise) / (time_code15 - dut.tau_rise);
        check("trim_span", magnitude(ratio / expected - 1.0) < 0.02,
              $sformatf("ratio %g, expected %g", ratio, expected));

        // ------------------------------------------------------------------------------
        // Compression and pole-zero tail
        // ------------------------------------------------------------------------------

        wait_until(90e-6);
        pulse(1e-15, 1'b0, 10e-6, peak_1fc, peak_time);
        wait_until(101e-6);
        pulse(30e-15, 1'b1, 10e-6, peak_30fc, peak_time);
        tail          = out - dut.baseline;
        residual_tail = out_residual - residual.baseline;

        v        = 30.0 * peak_1fc;
        expected = v * (1.0 + dut.compress2 * v + dut.compress3 * v * v);
        check("compression", magnitude(peak_30fc / expected - 1.0) < 0.003,
              $sformatf("peak %g V, expected %g V", peak_30fc, expected));

        check("pz_balanced", magnitude(tail) < 0.001 * peak_30fc,
              $sformatf("tail %g V after 10 us, peak %g V", tail, peak_30fc));

        // With x = q_f / q_s, Mf empties Cf as e^-x = 1 - (1 - e^-x0) e^(-t / tau_decay),
        // and the shaper passes that slow current about poles tau + tau_rise late. A 2%
        // mismatch leaves under 0.1% of the peak here at 30 fC, because Mf runs
        // fast while x is large, so the tail is judged against this figure.
        remaining = 1.0 - (1.0 - $exp(-30e-15 / residual.q_s))
                        * $exp(-(10e-6 - residual.poles * tau_at(8) - residual.tau_rise) / residual.tau_decay);
        residual_expected = residual.gain * tau_at(8) / residual.peak_shape(residual.n)
                          * (residual.ratio_dc - residual.ratio_cap) * residual.leakage * (1.0 / remaining - 1.0);
        check("pz_residual", magnitude(residual_tail / residual_expected - 1.0) < 0.05,
              $sformatf("tail %g V after 10 us, expected %g V", residual_tail, residual_expected));

        // ------------------------------------------------------------------------------
        // Summary
        // ------------------------------------------------------------------------------

        check("finite", nonfinite == 0, $sformatf("%0d updates of out were NaN or infinite", nonfinite));

        $display("channel_tb: %0d passed, %0d failed", passed, failed);
        if (failed > 0)
            $fatal(1, "channel_tb: checks failed");
        $finish;
    end
endmodule
