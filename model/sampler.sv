`timescale 1ns / 1fs

module sampler #(
    parameter bit  NOISE = 1'b0,
    parameter int  SEED = 1,
    parameter real STEP = 0.25,
    parameter real HOLD_STEP = 1.0,
    parameter string PARAMS = ""
) (
    input  real  vdd,
    input  real  vss,
    input  real  inp,
    input  real  inn,
    input  real  vcm,
    output real  outp,
    output real  outn,
    input  logic clk,
    input  logic pd,
    output logic ready
);

    // parameters from the block benches, SI units in the file
    localparam int COUNT = 21;
    string names [COUNT] = '{
        "boost_factor", "gate_v",
        "conductance_p0", "conductance_p1", "conductance_p2",
        "conductance_n0", "conductance_n1", "conductance_n2",
        "source_resistance", "hold_capacitance", "output_capacitance",
        "injection_gain", "injection_offset", "droop_offset", "droop_rate", "noise_rms",
        "gate_delay", "stage_delay", "long_delay", "switch_delay", "sampling_delay"
    };
    real given [COUNT];

    real boost_factor, gate_v;
    real conductance_p [3];
    real conductance_n [3];
    real source_resistance, hold_capacitance, output_capacitance;
    real injection_gain, injection_offset, droop_offset, droop_rate, noise_rms;
    real gate_delay, stage_delay, long_delay, switch_delay, sampling_delay;
    real gain;

    initial begin
        string path, name, line;
        real value;
        int file, index;
        bit seen [COUNT];

        path = PARAMS;
        if (path == "" && !$value$plusargs("params=%s", path))
            $fatal(1, "sampler: no +params=FILE given");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "sampler: cannot open %s", path);
        while ($fgets(line, file) != 0) begin
            if (line.len() == 0 || line[0] == "#" || line == "\n")
                continue;
            if ($sscanf(line, "%s %g", name, value) != 2)
                $fatal(1, "sampler: %s: a line is not a name and a number", path);
            index = -1;
            for (int k = 0; k < COUNT; k++)
                if (name == names[k])
                    index = k;
            if (index < 0)
                $fatal(1, "sampler: %s: unknown parameter %s", path, name);
            if (seen[index])
                $fatal(1, "sampler: %s: %s given twice", path, name);
            seen[index] = 1'b1;
            given[index] = value;
        end
        $fclose(file);
        for (int k = 0; k < COUNT; k++)
            if (!seen[k])
                $fatal(1, "sampler: %s: %s missing", path, names[k]);

        boost_factor = given[0];
        gate_v = given[1];
        for (int k = 0; k < 3; k++) begin
            conductance_p[k] = given[2 + k];
            conductance_n[k] = given[5 + k];
        end
        source_resistance = given[8];
        hold_capacitance = given[9];
        output_capacitance = given[10];
        injection_gain = given[11];
        injection_offset = given[12];
        droop_offset = given[13];
        droop_rate = given[14];
        noise_rms = given[15];
        gate_delay = 1e9 * given[16];
        stage_delay = 1e9 * given[17];
        long_delay = 1e9 * given[18];
        switch_delay = 1e9 * given[19];
        sampling_delay = 1e9 * given[20];
        gain = hold_capacitance / output_capacitance;
    end

    // phases
    // run gates the request alone, so after pd in track the phases unwind
    // through their delays as in the circuit, and every delay but that of
    // p2_late is a transport delay. The early drive falls with the request,
    // its short stage counted in the switch delay
    logic run;
    logic request = 1'b0, request_1 = 1'b0, request_2 = 1'b0, request_3 = 1'b0;
    logic p2_gate = 1'b0, track_late = 1'b0;
    logic p2, p2_late, p2_idle, early_drive, track_drive, track_idle;

    assign p2 = run && p2_gate;
    assign p2_idle = !p2 && !p2_late;
    assign early_drive = request;
    assign track_drive = request || request_1 || request_2 || request_3;
    assign track_idle = !track_drive && !track_late;

    // release latch, reset by pd and set by clk low once track_drive has
    // unwound; the wake-up count is held reset while it is
    always_latch
        if (pd)
            run = 1'b0;
        else if (!clk && track_idle)
            run = 1'b1;

    logic stopped;
    assign stopped = !run;

    always @(run, clk, p2_idle) request <= #(gate_delay) run && clk && p2_idle;
    always @(request) request_1 <= #(stage_delay) request;
    always @(request_1) request_2 <= #(stage_delay) request_1;
    always @(request_2) request_3 <= #(stage_delay) request_2;
    always @(track_drive) track_late <= #(long_delay) track_drive;
    always @(clk, track_idle) p2_gate <= #(gate_delay) !clk && track_idle;

    // p2_late is an inertial copy, because a hold phase shorter than one stage
    // (pd released just before clk rises) dies in the circuit's delay stage.
    // A transport copy would notch the request
    assign #(stage_delay) p2_late = p2;

    // switches
    // the bottom switches stop conducting soon after the early plate falls, long before their gate
    // passes vcm, so the sampling instant is timed from the clk fall by the ramp fit; pd opens them
    // with the early drive phase. An instant fitted ahead of the clk fall is taken at the fall, with
    // the plates run back along their slope
    logic bottom_on = 1'b0, track_on = 1'b0;
    real lead;
    assign lead = sampling_delay < 0.0 ? -sampling_delay : 0.0;
    always @(early_drive) bottom_on <= #(switch_delay) early_drive;
    always @(negedge clk) if (run) bottom_on <= #(sampling_delay + lead) 1'b0;
    always @(track_drive) track_on <= #(switch_delay) track_drive;

    wake_control wake (
        .track_drive(track_drive),
        .stopped(stopped),
        .ready(ready)
    );

    // tracking
    real plate_p = 0.0, plate_n = 0.0;
    real input_p = 0.0, input_n = 0.0;
    real slope_p = 0.0, slope_n = 0.0;
    real last_step = 0.0;
    bit warned = 1'b0;

    function automatic real time_constant(real level, bit negative);
        real siemens;
        if (negative)
            siemens = conductance_n[0] + level * (conductance_n[1] + level * conductance_n[2]);
        else
            siemens = conductance_p[0] + level * (conductance_p[1] + level * conductance_p[2]);
        return 1e9 * (source_resistance + 1.0 / siemens) * hold_capacitance;
    endfunction

    // exact for an input that is straight over the step and a fixed time constant, taken at the middle of the step
    function automatic real settle(real plate, real start, real stop, real span, bit negative);
        real slope, tau, guess;
        slope = (stop - start) / span;
        tau = time_constant(plate, negative);
        guess = stop - slope * tau + (plate - start + slope * tau) * $exp(-span / tau);
        tau = time_constant(0.5 * (plate + guess), negative);
        return stop - slope * tau + (plate - start + slope * tau) * $exp(-span / tau);
    endfunction

    task automatic advance(input real now, input real end_p, input real end_n);
        real span;
        span = now - last_step;
        if (span > 0.0) begin
            plate_p = settle(plate_p, input_p, end_p, span, 1'b0);
            plate_n = settle(plate_n, input_n, end_n, span, 1'b1);
            slope_p = (end_p - input_p) / span;
            slope_n = (end_n - input_n) / span;
            input_p = end_p;
            input_n = end_n;
            last_step = now;
        end
    endtask

    // the inputs are read on a grid of STEP from time zero, once the drivers of that instant have run
    always begin
        wait (track_on === 1'b1);
        if (!warned && (boost_factor * vdd > gate_v + 1e-3 || boost_factor * vdd < gate_v - 1e-3)) begin
            $warning("sampler: the switch was fitted with its gate at %g V, it is now at %g V", gate_v, boost_factor * vdd);
            warned = 1'b1;
        end
        last_step = $realtime;
        input_p = inp - vss;
        input_n = inn - vss;
        slope_p = 0.0;
        slope_n = 0.0;
        while (track_on === 1'b1) begin
            #(STEP * ($floor($realtime / STEP + 1e-6) + 1.0) - $realtime);
            #0;
            advance($realtime, inp - vss, inn - vss);
        end
    end

    // sampling instant, with the input run on from the last grid point
    real sample = 0.0, sampled_vcm = 0.0, sampled_at = 0.0;
    bit taken = 1'b0;
    int seed = SEED;

    always @(negedge bottom_on) begin
        advance($realtime, input_p + slope_p * ($realtime - last_step), input_n + slope_n * ($realtime - last_step));
        sample = gain * (1.0 + injection_gain) * (plate_p - plate_n - lead * (slope_p - slope_n)) + injection_offset;
        if (NOISE)
            sample = sample + gain * noise_rms * $dist_normal(seed, 0, 1000000) / 1.0e6;
        sampled_vcm = vcm;
        sampled_at = $realtime;
        taken = 1'b1;
    end

    // hold: p2 shorts the plates, and the outputs carry the sample until the bottom switches close
    // a hold phase with no track phase ahead of it, as after a release, leaves the outputs at vcm
    logic shared = 1'b0;

    task automatic drive_outputs;
        real held;
        if (shared) begin
            held = sample + (droop_offset + droop_rate * sample) * 1e-9 * ($realtime - sampled_at);
            outp = sampled_vcm + 0.5 * held;
            outn = sampled_vcm - 0.5 * held;
        end else begin
            outp = vcm;
            outn = vcm;
        end
    endtask

    always @(posedge p2)
        if (taken && !bottom_on) begin
            plate_p = 0.5 * (plate_p + plate_n);
            plate_n = plate_p;
            shared = 1'b1;
        end

    always @(posedge bottom_on) begin
        shared = 1'b0;
        taken = 1'b0;
        drive_outputs();
    end

    always begin
        drive_outputs();
        if (shared)
            #(HOLD_STEP);
        else
            @(shared, vcm);
    end

endmodule
