// ------------------------------------------------------------------------------
// channel.sv   real-number model of the readout channel
// ------------------------------------------------------------------------------
module channel #(
    parameter real STEP = 1e-9
) (
    input  real        charge,
    input  logic       strike,
    input  logic [3:0] trim,
    input  logic       pd,
    output real        out
);
    timeunit 1ns;
    timeprecision 1ps;

    localparam int POLES_MAX = 10;

    real nan = $bitstoreal(64'h7ff8_0000_0000_0000);

    // figures of the circuit
    real baseline, pd_level, gain;
    real ratio_cap, ratio_dc, leakage;
    real tau_rise, tau_decay, tau_unit, k0, poles;
    real compress2, compress3;
    real wake_delay, wake_step, wake_tau;
    real q_s;

    // states
    real q_in = 0.0;
    real q_f  = 0.0;
    real y [1:POLES_MAX];
    int  n;

    // values of the present step
    real moved, i_t, i_mf, tau_f, i_pz;
    real tau, fraction, v, level;

    // wake-up
    logic enabled  = 1'b0;
    real  t_enable = 0.0;

    function automatic real now();
        return $realtime / 1s;
    endfunction

    // peak of the response of n equal poles to a unit charge, times tau
    function automatic real peak_shape(input int n);
        real shape;
        shape = $exp(-(n - 1.0));
        for (int k = 1; k < n; k++)
            shape = shape * (n - 1.0) / k;
        return shape;
    endfunction

    function automatic real max0(input real x);
        return x > 0.0 ? x : 0.0;
    endfunction

    // ------------------------------------------------------------------------------
    // Parameter file
    // ------------------------------------------------------------------------------

    // The testbench calls this again on a second instance to give it a file of
    // its own, since every instance reads the same plusarg at time 0.
    task automatic load(input string file);
        integer fd, count, number;
        string  line, name, extra, missing;
        real    value;

        fd = $fopen(file, "r");
        if (fd == 0)
            $fatal(1, "channel: cannot open parameter file %s", file);

        // a figure left at NaN was not in the file
        baseline   = nan;
        pd_level   = nan;
        gain       = nan;
        ratio_cap  = nan;
        ratio_dc   = nan;
        leakage    = nan;
        tau_rise   = nan;
        tau_decay  = nan;
        tau_unit   = nan;
        k0         = nan;
        poles      = nan;
        compress2  = nan;
        compress3  = nan;
        wake_delay = nan;
        wake_step  = nan;
        wake_tau   = nan;

        number = 0;
        while ($fgets(line, fd)) begin
            number = number + 1;
            for (int i = 0; i < line.len(); i++)
                if (line[i] == "#") begin
                    line = line.substr(0, i - 1);
                    break;
                end
            count = $sscanf(line, "%s %f %s", name, value, extra);
            if (count < 1)
                continue;
            if (count != 2)
                $fatal(1, "channel: %s line %0d: expected a name and a number", file, number);

            // Icarus 13 compares strings wrongly in a case statement, so the names
            // go through an if chain.
            if      (name == "baseline")   baseline   = value;
            else if (name == "pd_level")   pd_level   = value;
            else if (name == "gain")       gain       = value;
            else if (name == "ratio_cap")  ratio_cap  = value;
            else if (name == "ratio_dc")   ratio_dc   = value;
            else if (name == "leakage")    leakage    = value;
            else if (name == "tau_rise")   tau_rise   = value;
            else if (name == "tau_decay")  tau_decay  = value;
            else if (name == "tau_unit")   tau_unit   = value;
            else if (name == "k0")         k0         = value;
            else if (name == "poles")      poles      = value;
            else if (name == "compress2")  compress2  = value;
            else if (name == "compress3")  compress3  = value;
            else if (name == "wake_delay") wake_delay = value;
            else if (name == "wake_step")  wake_step  = value;
            else if (name == "wake_tau")   wake_tau   = value;
            else
                $fatal(1, "channel: %s line %0d: unknown name %s", file, number, name);
        end
        $fclose(fd);

        missing = "";
        if (baseline   != baseline)   missing = {missing, " baseline"};
        if (pd_level   != pd_level)   missing = {missing, " pd_level"};
        if (gain       != gain)       missing = {missing, " gain"};
        if (ratio_cap  != ratio_cap)  missing = {missing, " ratio_cap"};
        if (ratio_dc   != ratio_dc)   missing = {missing, " ratio_dc"};
        if (leakage    != leakage)    missing = {missing, " leakage"};
        if (tau_rise   != tau_rise)   missing = {missing, " tau_rise"};
        if (tau_decay  != tau_decay)  missing = {missing, " tau_decay"};
        if (tau_unit   != tau_unit)   missing = {missing, " tau_unit"};
        if (k0         != k0)         missing = {missing, " k0"};
        if (poles      != poles)      missing = {missing, " poles"};
        if (compress2  != compress2)  missing = {missing, " compress2"};
        if (compress3  != compress3)  missing = {missing, " compress3"};
        if (wake_delay != wake_delay) missing = {missing, " wake_delay"};
        if (wake_step  != wake_step)  missing = {missing, " wake_step"};
        if (wake_tau   != wake_tau)   missing = {missing, " wake_tau"};
        if (missing != "")
            $fatal(1, "channel: %s: missing%s", file, missing);

        // charge scale of Mf in weak inversion
        n = $rtoi(poles);
        if (poles != n || n < 2 || n > POLES_MAX)
            $fatal(1, "channel: %s: poles must be a whole number from 2 to %0d", file, POLES_MAX);
        q_s = leakage * tau_decay;
    endtask

    initial begin
        string file;

        if (!$value$plusargs("params=%s", file))
            $fatal(1, "channel: no parameter file, give +params=FILE");
        load(file);
    end

    // ------------------------------------------------------------------------------
    // Power-down and charge arrival
    // ------------------------------------------------------------------------------

    // A change of pd to 0 after time 0 is an enable, from 1 or from X. A 0 set
    // at time 0 leaves the channel settled.
    always @(pd)
        if (pd === 1'b0 && $realtime > 0) begin
            enabled  = 1'b1;
            t_enable = now();
        end

    // an edge into X deposits nothing
    always @(posedge strike)
        if (strike === 1'b1 && pd === 1'b0 && !(enabled && now() - t_enable < wake_delay))
            q_in = q_in + charge;

    // ------------------------------------------------------------------------------
    // State updates
    // ------------------------------------------------------------------------------

    // An unknown trim or strike holds the states and shows as NaN at the output.
    always #(STEP * 1s) begin
        if (pd !== 1'b0) begin
            q_in = 0.0;
            q_f  = 0.0;
            for (int k = 1; k <= POLES_MAX; k++)
                y[k] = 0.0;
            v    = 0.0;
        end else if (!$isunknown(trim) && !$isunknown(strike)) begin
            // input node onto Cf
            moved = q_in * (1.0 - $exp(-STEP / tau_rise));
            q_in  = q_in - moved;
            i_t   = moved / STEP;

            // Mf discharging Cf, linearised at the present charge over the step
            i_mf  = leakage * ($exp(q_f / q_s) - 1.0);
            tau_f = q_s / (leakage + i_mf);
            q_f   = q_f + (i_t - i_mf) * tau_f * (1.0 - $exp(-STEP / tau_f));

            // pole-zero network
            i_pz = ratio_cap * i_t + (ratio_dc - ratio_cap) * i_mf;

            // shaper poles
            tau      = tau_unit / (k0 + trim);
            fraction = 1.0 - $exp(-STEP / tau);
            y[1]     = y[1] + (i_pz - y[1]) * fraction;
            for (int k = 2; k <= n; k++)
                y[k] = y[k] + (y[k - 1] - y[k]) * fraction;
            v        = gain * tau / peak_shape(n) * y[n];
        end

        // output, the baseline offset held until the channel takes charge
        if (enabled)
            level = baseline + wake_step * $exp(-max0(now() - t_enable - wake_delay) / wake_tau);
        else
            level = baseline;

        if (pd === 1'b1)
            out = pd_level;
        else if ($isunknown({pd, trim, strike}))
            out = nan;
        else
            out = level + v * (1.0 + compress2 * v + compress3 * v * v);
    end
endmodule
