// ------------------------------------------------------------------------------
// channel_reset_tb.sv   unknown inputs at reset and through wake-up
// ------------------------------------------------------------------------------
module channel_reset_tb;
    timeunit 1ns;
    timeprecision 1ps;

    // trim and strike are left unknown until the enable
    real        charge = 0.0;
    logic       strike;
    logic [3:0] trim;
    logic       pd;
    real        out;

    integer passed    = 0;
    integer failed    = 0;
    integer undefined = 0;
    real    peak      = -1.0;

    channel dut (
        .charge (charge),
        .strike (strike),
        .trim   (trim),
        .pd     (pd),
        .out    (out)
    );

    function automatic logic finite(input real x);
        return x > -1e300 && x < 1e300;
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

    // sample out every step, half a step after the model's update
    task automatic follow(input real span);
        repeat ($rtoi(span * 1s)) begin
            #1;
            if (!finite(out))
                undefined = undefined + 1;
            else if (out - dut.baseline > peak)
                peak = out - dut.baseline;
        end
    endtask

    initial begin
        real q, v, expected;

        q  = 15e-15;
        pd = 1'b1;

        // power-down with trim and strike unknown
        #2000;
        check("powerdown_defined", out == dut.pd_level,
              $sformatf("out %g V, pd_level %g V", out, dut.pd_level));

        pd = 1'bx;
        #1000;
        check("pd_unknown_shows", out != out, $sformatf("out %g V, expected NaN", out));

        // enable
        trim   = 4'd8;
        strike = 1'b0;
        #1000;
        pd = 1'b0;
        #0.5;
        follow(dut.wake_delay + 1e-6);

        // 15 fC pulse after the wake-up delay
        charge = q;
        strike = 1'b1;
        follow(1e-9);
        strike = 1'b0;
        follow(5e-6);

        check("wake_defined", undefined == 0,
              $sformatf("out was NaN or infinite at %0d samples", undefined));

        // tau_rise takes about 1% off the peak
        v        = dut.gain * dut.ratio_cap * q;
        expected = v * (1.0 + dut.compress2 * v + dut.compress3 * v * v);
        check("pulse_after_wake", peak > 0.98 * expected && peak < expected,
              $sformatf("peak %g V, expected %g V less about 1%%", peak, expected));

        $display("channel_reset_tb: %0d passed, %0d failed", passed, failed);
        if (failed > 0)
            $fatal(1, "channel_reset_tb: checks failed");
        $finish;
    end
endmodule
