// Real-number model of the converter.
//
// Each conversion samples the input with the delayed injection and kT/C noise on the top plates, runs
// the ten trials of the bidirectional single-side search against the measured group steps of each
// side, fires the comparator 18 times on the residue and maps the count through the residue table.
// Every comparison adds a fresh Gaussian draw and the trip point at that comparison's common mode.
// The estimate is centred, clipped and delayed exactly as the sequencer does it. All parameters come
// from a parameter file written by the bench from block runs at one corner.

`timescale 1ns/1ps

module adc_model;

    localparam int GROUPS = 13;      // bits 9 to 1, then injection units 4 to 1
    localparam int FIRINGS = 18;
    localparam int DEPTH = 8;
    localparam real DRAW_SCALE = 1.0e6;

    // bit 9 is an up bit (starts on vrefn), bit 8 a down bit, and so on; injection units start on vrefp
    localparam logic [GROUPS-1:0] START = 13'b0101010101111;

    // parameters of the corner
    real step_p [0:GROUPS-1];        // top-plate step of each group when it leaves its start state, V
    real step_n [0:GROUPS-1];
    real common_start;               // top-plate common mode at sampling, V
    real common_highest;
    real common_final;
    real trip_start;                 // differential trip point at each common mode, V
    real trip_highest;
    real trip_final;
    real sigma;                      // comparator noise, V rms
    real sigma_ktc;                  // sampled noise of each top plate, V rms
    real lsb;
    integer table_quarters [0:FIRINGS];
    integer n_delay;
    integer noise_on;
    integer seed;

    // state across conversions
    integer delay_line [0:DEPTH-1];

    // last conversion, for the benches
    real residue_lsb;                // what the firings see: top-plate differential less the trip point

    // noise and offset

    function real draw(input real rms);
        draw = noise_on ? rms * $dist_normal(seed, 0, DRAW_SCALE) / DRAW_SCALE : 0.0;
    endfunction

    // trip point, linear between the three measured common modes and held beyond them
    function real trip_at(input real common);
        if (common <= common_start)
            trip_at = trip_start;
        else if (common <= common_final)
            trip_at = trip_start + (trip_final - trip_start) * (common - common_start) / (common_final - common_start);
        else if (common <= common_highest)
            trip_at = trip_final + (trip_highest - trip_final) * (common - common_final) / (common_highest - common_final);
        else
            trip_at = trip_highest;
    endfunction

    function logic decide(input real top_p, input real top_n);
        decide = (top_p - top_n) + draw(sigma) > trip_at((top_p + top_n) / 2.0);
    endfunction

    // DAC: every group away from its start state adds its step to its own top plate

    function automatic real dac(input logic [GROUPS-1:0] controls, input logic n_side);
        dac = 0.0;
        for (int group = 0; group < GROUPS; group++)
            if (controls[GROUPS-1-group] != START[GROUPS-1-group])
                dac += n_side ? step_n[group] : step_p[group];
    endfunction

    // +k moves k quarter units of the n side to vrefn, -k k units of the p side
    function automatic logic [4:1] injection_units(input integer code, input logic n_side);
        for (int unit = 1; unit <= 4; unit++)
            injection_units[unit] = n_side ? !(code > 0 && unit <= code) : !(code < 0 && unit <= -code);
    endfunction

    function automatic integer tap(input integer delay);
        tap = (delay == 0) ? 0 : delay_line[(delay > DEPTH ? DEPTH : delay) - 1];
    endfunction

    // residue table, moved to the centre of the final code bin and clipped
    function automatic integer estimate(input integer ones, input logic last_decision);
        integer centred;
        centred = table_quarters[ones] + (last_decision ? -2 : 2);
        estimate = centred > 4 ? 4 : centred < -4 ? -4 : centred;
    endfunction

    task automatic clear;
        for (int index = 0; index < DEPTH; index++)
            delay_line[index] = 0;
    endtask

    // one conversion of a differential input x (V) about the sampling common mode
    task automatic convert(input real x, output integer code, output integer ones, output integer est,
                           output integer injected);
        logic [9:1] ctlp, ctln;
        logic [4:1] injp, injn;
        real sampled_p, sampled_n, top_p, top_n;
        logic decision;

        // sample, then inject tap N
        sampled_p = common_start + x / 2.0 + draw(sigma_ktc);
        sampled_n = common_start - x / 2.0 + draw(sigma_ktc);
        ctlp = START[12:4];
        ctln = START[12:4];
        injected = tap(n_delay);
        injp = injection_units(injected, 1'b0);
        injn = injection_units(injected, 1'b1);

        // ten trials; after each of the first nine the higher side moves down or the lower side up
        top_p = sampled_p + dac({ctlp, injp}, 1'b0);
        top_n = sampled_n + dac({ctln, injn}, 1'b1);
        code = 0;
        for (int bit_index = 9; bit_index >= 0; bit_index--) begin
            decision = decide(top_p, top_n);
            code[bit_index] = decision;
            if (bit_index > 0) begin
                ctlp[bit_index] = ~decision;
                ctln[bit_index] = decision;
                if (ctlp[bit_index] != START[bit_index + 3])
                    top_p += step_p[9 - bit_index];
                if (ctln[bit_index] != START[bit_index + 3])
                    top_n += step_n[9 - bit_index];
            end
        end

        // firings on the residue, each with a fresh draw
        residue_lsb = (top_p - top_n - trip_at((top_p + top_n) / 2.0)) / lsb;
        ones = 0;
        for (int firing = 0; firing < FIRINGS; firing++)
            ones += decide(top_p, top_n);

        // estimate into the delay line
        est = estimate(ones, code[0]);
        for (int index = DEPTH - 1; index > 0; index--)
            delay_line[index] = delay_line[index - 1];
        delay_line[0] = est;
    endtask

    // parameter file: one name a line followed by its values, or a comment line starting with #

    function automatic real number(input integer file, input string name);
        real value;
        if ($fscanf(file, "%f", value) != 1)
            $fatal(1, "adc_model: parameter %s has too few or unreadable values", name);
        number = value;
    endfunction

    task automatic load(input string path);
        integer file, entry;
        string name;
        logic [10:0] seen;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "adc_model: cannot open parameter file %s", path);
        seen = '0;
        while ($fscanf(file, "%s", name) == 1) begin
            if (name.substr(0, 0) == "#")
                void'($fgets(name, file));
            else if (name == "step_p") begin
                for (entry = 0; entry < GROUPS; entry++)
                    step_p[entry] = number(file, name);
                seen[0] = 1;
            end else if (name == "step_n") begin
                for (entry = 0; entry < GROUPS; entry++)
                    step_n[entry] = number(file, name);
                seen[1] = 1;
            end else if (name == "common") begin
                common_start = number(file, name);
                common_highest = number(file, name);
                common_final = number(file, name);
                seen[2] = 1;
            end else if (name == "trip") begin
                trip_start = number(file, name);
                trip_highest = number(file, name);
                trip_final = number(file, name);
                seen[3] = 1;
            end else if (name == "sigma") begin
                sigma = number(file, name);
                seen[4] = 1;
            end else if (name == "sigma_ktc") begin
                sigma_ktc = number(file, name);
                seen[5] = 1;
            end else if (name == "lsb") begin
                lsb = number(file, name);
                seen[6] = 1;
            end else if (name == "table") begin
                for (entry = 0; entry <= FIRINGS; entry++)
                    table_quarters[entry] = $rtoi(number(file, name));
                seen[7] = 1;
            end else if (name == "n_delay") begin
                n_delay = $rtoi(number(file, name));
                seen[8] = 1;
            end else if (name == "noise") begin
                noise_on = $rtoi(number(file, name));
                seen[9] = 1;
            end else if (name == "seed") begin
                seed = $rtoi(number(file, name));
                seen[10] = 1;
            end else
                $fatal(1, "adc_model: unknown parameter %s in %s", name, path);
        end
        $fclose(file);

        if (seen != '1)
            $fatal(1, "adc_model: %s lacks parameters (found %b)", path, seen);
        if (!(common_start < common_final && common_final < common_highest))
            $fatal(1, "adc_model: common modes must rise from start to final to highest");
        if (!(lsb > 0.0) || sigma < 0.0 || sigma_ktc < 0.0 || n_delay < 0)
            $fatal(1, "adc_model: lsb, sigma, sigma_ktc or n_delay out of range");
        clear();
    endtask

endmodule
