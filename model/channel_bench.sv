// ------------------------------------------------------------------------------
// channel_bench.sv   stimulus file to waveform file
// ------------------------------------------------------------------------------
module channel_bench;
    timeunit 1ns;
    timeprecision 1ps;

    real        charge = 0.0;
    logic       strike = 1'b0;
    logic [3:0] trim   = 4'd8;
    logic       pd     = 1'b1;
    real        out;

    real    sample = 10e-9;
    real    sample_time;
    integer wave;

    channel dut (
        .charge (charge),
        .strike (strike),
        .trim   (trim),
        .pd     (pd),
        .out    (out)
    );

    always @(out)
        if (out != out)
            $fatal(1, "channel_bench: out is NaN at %.9e s", $realtime / 1s);

    // samples are strobed so that they hold the model's update of that time
    task automatic write_wave();
        forever begin
            #(sample * 1s);
            sample_time = $realtime / 1s;
            $fstrobe(wave, "%.9e %.9e", sample_time, out);
        end
    endtask

    initial begin
        string  stimulus_file, wave_file, line, kind, extra;
        integer stimulus, count, number;
        real    time_s, value, last;

        if (!$value$plusargs("stimulus=%s", stimulus_file))
            $fatal(1, "channel_bench: no stimulus file, give +stimulus=FILE");
        if (!$value$plusargs("wave=%s", wave_file))
            $fatal(1, "channel_bench: no wave file, give +wave=FILE");
        if ($value$plusargs("sample=%f", sample) && !(sample > 0.0))
            $fatal(1, "channel_bench: sample must be above zero");

        stimulus = $fopen(stimulus_file, "r");
        if (stimulus == 0)
            $fatal(1, "channel_bench: cannot open %s", stimulus_file);
        wave = $fopen(wave_file, "w");
        if (wave == 0)
            $fatal(1, "channel_bench: cannot write %s", wave_file);
        fork
            write_wave();
        join_none

        last   = 0.0;
        number = 0;
        while ($fgets(line, stimulus)) begin
            number = number + 1;
            for (int i = 0; i < line.len(); i++)
                if (line[i] == "#") begin
                    line = line.substr(0, i - 1);
                    break;
                end
            count = $sscanf(line, "%f %s %f %s", time_s, kind, value, extra);
            if (count < 1)
                continue;
            if (count != 3)
                $fatal(1, "channel_bench: %s line %0d: expected time, kind and value", stimulus_file, number);
            if (time_s < last)
                $fatal(1, "channel_bench: %s line %0d: time %g s is before %g s", stimulus_file, number, time_s, last);
            last = time_s;

            // A strike holds the line for 1 ps, so a later event at the same time
            // starts when that is over.
            if (time_s * 1s > $realtime)
                #(time_s * 1s - $realtime);

            if (kind == "charge") begin
                charge = value;
                strike = 1'b1;
                #1ps strike = 1'b0;
            end else if (kind == "pd") begin
                if (value != 0.0 && value != 1.0)
                    $fatal(1, "channel_bench: %s line %0d: pd must be 0 or 1", stimulus_file, number);
                pd = (value == 1.0);
            end else if (kind == "trim") begin
                if (value < 0.0 || value > 15.0 || value != $rtoi(value))
                    $fatal(1, "channel_bench: %s line %0d: trim must be a whole number from 0 to 15", stimulus_file, number);
                trim = $rtoi(value);
            end else if (kind == "stop") begin
                $finish;
            end else begin
                $fatal(1, "channel_bench: %s line %0d: unknown kind %s", stimulus_file, number, kind);
            end
        end
        $fatal(1, "channel_bench: %s ends without a stop event", stimulus_file);
    end
endmodule
