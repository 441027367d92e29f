// Ankora real-number modulator model

module ankora_model (
    input  logic       clk,
    input  real        u,
    output logic [3:0] code,
    output real        v1,
    output real        v2
);

    localparam int UNITS = 15;
    localparam int COMPARATORS = 15;
    localparam int FLICKER_FILTERS = 24;
    localparam real PI = 3.141592653589793;

    // Loop
    real alpha, weight_v1, weight_v2, integrator2_gain, reference;
    real threshold [0:COMPARATORS-1];
    real unit [0:UNITS-1];
    real integrating_cap;

    // First integrator
    real ota1_gain, time_constant, slew_rate, feedthrough, window;

    // Noise, V^2
    real ktc_variance, thermal_variance, flicker_power, flicker_low, band_edge, clock;
    integer seed;

    // DAC selection, 1 rotates (DWA), 0 always starts at unit 0
    integer dwa;

    // State
    real sampling_cap, a1;
    integer pointer;
    real flicker_state [0:FLICKER_FILTERS-1];
    real flicker_pole [0:FLICKER_FILTERS-1];
    real flicker_drive [0:FLICKER_FILTERS-1];
    integer flicker_filters;

    // Parameter file
    // Every line is "name value". A missing, repeated or unknown name stops the run.
    localparam int SCALARS = 19;
    localparam int PARAMETERS = SCALARS + COMPARATORS + UNITS;
    bit [PARAMETERS-1:0] seen;

    // Icarus mishandles a case statement on strings, so the names are kept in a list.
    string scalar_names [0:SCALARS-1] = '{
        "alpha", "weight_v1", "weight_v2", "integrator2_gain", "reference", "integrating_cap",
        "ota1_gain", "time_constant", "slew_rate", "feedthrough", "window", "ktc_variance",
        "thermal_variance", "flicker_power", "flicker_low", "band_edge", "clock", "seed", "dwa"};

    function automatic int scalar_index(string name);
        for (int index = 0; index < SCALARS; index++)
            if (scalar_names[index] == name)
                return index;
        return -1;
    endfunction

    function automatic string slot_name(int slot);
        if (slot < SCALARS) return scalar_names[slot];
        if (slot < SCALARS + COMPARATORS) return $sformatf("threshold_%0d", slot - SCALARS);
        return $sformatf("unit_%0d", slot - SCALARS - COMPARATORS);
    endfunction

    task automatic set_parameter(string name, real value);
        int index, slot;
        slot = scalar_index(name);
        if (slot < 0 && $sscanf(name, "threshold_%d", index) == 1
                && name == $sformatf("threshold_%0d", index) && index >= 0 && index < COMPARATORS)
            slot = SCALARS + index;
        if (slot < 0 && $sscanf(name, "unit_%d", index) == 1
                && name == $sformatf("unit_%0d", index) && index >= 0 && index < UNITS)
            slot = SCALARS + COMPARATORS + index;
        if (slot < 0)
            $fatal(1, "ankora_model: unknown parameter %s", name);
        if (seen[slot])
            $fatal(1, "ankora_model: parameter %s given twice", name);
        seen[slot] = 1'b1;
        case (slot)
            0:  alpha = value;
            1:  weight_v1 = value;
            2:  weight_v2 = value;
            3:  integrator2_gain = value;
            4:  reference = value;
            5:  integrating_cap = value;
            6:  ota1_gain = value;
            7:  time_constant = value;
            8:  slew_rate = value;
            9:  feedthrough = value;
            10: window = value;
            11: ktc_variance = value;
            12: thermal_variance = value;
            13: flicker_power = value;
            14: flicker_low = value;
            15: band_edge = value;
            16: clock = value;
            17: seed = $rtoi(value);
            18: dwa = $rtoi(value);
            default:
                if (slot < SCALARS + COMPARATORS) threshold[slot - SCALARS] = value;
                else unit[slot - SCALARS - COMPARATORS] = value;
        endcase
    endtask

    task automatic read_parameters(string path);
        int file, count, line;
        string name;
        real value;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "ankora_model: cannot open %s", path);
        line = 0;
        while (!$feof(file)) begin
            line++;
            count = $fscanf(file, "%s %f\n", name, value);
            if (count == -1) break;
            if (count != 2)
                $fatal(1, "ankora_model: %s line %0d is not a name and a number", path, line);
            set_parameter(name, value);
        end
        $fclose(file);
        for (int slot = 0; slot < PARAMETERS; slot++)
            if (!seen[slot])
                $fatal(1, "ankora_model: %s lacks parameter %s", path, slot_name(slot));
    endtask

    // Unit Gaussian from the seeded stream
    function automatic real gauss();
        return $dist_normal(seed, 0, 1000000) * 1.0e-6;
    endfunction

    // Flicker noise
    // A bank of first-order filters, one per octave from flicker_low to half the clock, adds up to
    // a 1/f spectrum of K / f with K = flicker_power / ln(band_edge / 16 Hz), since each filter
    // of variance K ln 2 contributes K / f averaged over its octave.
    task automatic start_flicker();
        real corner, share;
        share = flicker_power / $ln(band_edge / 16.0) * $ln(2.0);
        flicker_filters = 0;
        corner = flicker_low;
        while (corner < 0.5 * clock && flicker_filters < FLICKER_FILTERS) begin
            flicker_pole[flicker_filters] = $exp(-2.0 * PI * corner / clock);
            flicker_drive[flicker_filters] = $sqrt(share * (1.0 - flicker_pole[flicker_filters] ** 2));
            flicker_state[flicker_filters] = $sqrt(share) * gauss();
            flicker_filters++;
            corner = 2.0 * corner;
        end
    endtask

    function automatic real flicker();
        real sum;
        sum = 0.0;
        for (int filter = 0; filter < flicker_filters; filter++) begin
            flicker_state[filter] = flicker_pole[filter] * flicker_state[filter]
                                    + flicker_drive[filter] * gauss();
            sum += flicker_state[filter];
        end
        return sum;
    endfunction

    // First-integrator error at the end of the window
    // The error starts at (1 + feedthrough) times the step, since phi2d first pushes v1 the
    // wrong way, falls at the slew rate while it exceeds slew_rate x time_constant, and then
    // decays with the time constant.
    function automatic real settling_error(real step);
        real error, size, knee, slewing;
        error = (1.0 + feedthrough) * step;
        size = (error < 0.0) ? -error : error;
        knee = slew_rate * time_constant;
        if (size <= knee)
            return error * $exp(-window / time_constant);
        slewing = (size - knee) / slew_rate;
        if (slewing >= window)
            return (error < 0.0) ? -(size - slew_rate * window) : (size - slew_rate * window);
        size = knee * $exp(-(window - slewing) / time_constant);
        return (error < 0.0) ? -size : size;
    endfunction

    initial begin
        string path;
        if (!$value$plusargs("parameters=%s", path))
            $fatal(1, "ankora_model: no +parameters=FILE");
        read_parameters(path);

        sampling_cap = 0.0;
        for (int index = 0; index < UNITS; index++)
            sampling_cap += unit[index];
        a1 = sampling_cap / integrating_cap;
        start_flicker();
        pointer = 0;
        v1 = 0.0;
        v2 = 0.0;
        code = 4'd0;
    end

    always @(posedge clk) begin
        real x, y, dac, target, next_v1, next_v2;
        int level;

        // Sample the input with the noise of the first integrator's path
        x = u + $sqrt(ktc_variance + thermal_variance) * gauss() + flicker();

        // Adder and flash
        y = alpha * (u + weight_v1 * v1 + weight_v2 * v2);
        level = 0;
        for (int comparator = 0; comparator < COMPARATORS; comparator++)
            if (y > alpha * threshold[comparator])
                level++;

        // DWA selects units from the pointer up to the next pointer
        dac = 0.0;
        for (int index = 0; index < UNITS; index++)
            dac += unit[index] * ((((index - pointer + UNITS) % UNITS) < level) ? 1.0 : -1.0);
        dac = reference * dac / sampling_cap;
        if (dwa != 0)
            pointer = (pointer + level) % UNITS;

        // First integrator with finite gain and settling
        target = (v1 * (1.0 + 1.0 / ota1_gain) + a1 * (x - dac)) / (1.0 + (1.0 + a1) / ota1_gain);
        next_v1 = target - settling_error(target - v1);

        // Second integrator
        next_v2 = v2 + integrator2_gain * v1;

        code <= level[3:0];
        v1 = next_v1;
        v2 = next_v2;
    end

endmodule
