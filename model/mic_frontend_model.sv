// Microphone front end, real-number model

`timescale 1ns / 1ps

module mic_frontend_model #(
    parameter string PARAMS = "model/params_tt.txt",
    parameter int SEED = 1
) (
    input logic clk,
    input logic reset,
    input real mic,
    output logic dout
);

    localparam real PI = 3.14159265358979;
    localparam int FLICKER_SECTIONS = 12;
    localparam real FLICKER_LOW_HZ = 1.0;
    localparam real JUNCTION_CORNER_HZ = 1.0;

    // Parameters, as the extraction writes them
    real sample_rate_hz;
    real preamp_gain, preamp_pole_hz, preamp_k2, preamp_k3;
    real preamp_white_v2_hz, preamp_flicker_v2, preamp_junction_v2_hz;
    real supply_gain, reference_gain, supply_vpp, supply_hz;
    real cs1_ci1, cr_ci1, cs2_ci2, cd2_ci2;
    real ota1_gain, ota2_gain, ota1_crossover_hz, ota2_crossover_hz, transfer_s;
    real int1_noise_v2, int2_noise_v2;
    real comparator_offset_v, comparator_hysteresis_v;
    real dac_level_v;
    real noise_on;

    // Derived coefficients
    real pole_step, white_sigma, junction_pole, junction_drive;
    real flicker_pole [FLICKER_SECTIONS];
    real flicker_drive [FLICKER_SECTIONS];
    int flicker_interval [FLICKER_SECTIONS];
    int junction_interval;
    real int1_leak, int1_step, int2_leak, int2_step, int1_sigma, int2_sigma;

    // State
    real flicker_state [FLICKER_SECTIONS];
    real junction_state, preamp_out, int1, int2;
    logic last_bit;
    longint unsigned cycle;
    integer seed;

    // Set one named parameter, and give its number from 1, or 0 for an unknown name
    task automatic set_param(input string name, input real value, output int index);
        if (name == "sample_rate_hz") begin sample_rate_hz = value; index = 1; end
        else if (name == "preamp_gain") begin preamp_gain = value; index = 2; end
        else if (name == "preamp_pole_hz") begin preamp_pole_hz = value; index = 3; end
        else if (name == "preamp_k2") begin preamp_k2 = value; index = 4; end
        else if (name == "preamp_k3") begin preamp_k3 = value; index = 5; end
        else if (name == "preamp_white_v2_hz") begin preamp_white_v2_hz = value; index = 6; end
        else if (name == "preamp_flicker_v2") begin preamp_flicker_v2 = value; index = 7; end
        else if (name == "preamp_junction_v2_hz") begin preamp_junction_v2_hz = value; index = 8; end
        else if (name == "supply_gain") begin supply_gain = value; index = 9; end
        else if (name == "reference_gain") begin reference_gain = value; index = 10; end
        else if (name == "supply_vpp") begin supply_vpp = value; index = 11; end
        else if (name == "supply_hz") begin supply_hz = value; index = 12; end
        else if (name == "cs1_ci1") begin cs1_ci1 = value; index = 13; end
        else if (name == "cr_ci1") begin cr_ci1 = value; index = 14; end
        else if (name == "cs2_ci2") begin cs2_ci2 = value; index = 15; end
        else if (name == "ota1_gain") begin ota1_gain = value; index = 16; end
        else if (name == "ota2_gain") begin ota2_gain = value; index = 17; end
        else if (name == "ota1_crossover_hz") begin ota1_crossover_hz = value; index = 18; end
        else if (name == "ota2_crossover_hz") begin ota2_crossover_hz = value; index = 19; end
        else if (name == "transfer_s") begin transfer_s = value; index = 20; end
        else if (name == "int1_noise_v2") begin int1_noise_v2 = value; index = 21; end
        else if (name == "int2_noise_v2") begin int2_noise_v2 = value; index = 22; end
        else if (name == "comparator_offset_v") begin comparator_offset_v = value; index = 23; end
        else if (name == "comparator_hysteresis_v") begin comparator_hysteresis_v = value; index = 24; end
        else if (name == "dac_level_v") begin dac_level_v = value; index = 25; end
        else if (name == "noise_on") begin noise_on = value; index = 26; end
        else if (name == "cd2_ci2") begin cd2_ci2 = value; index = 27; end
        else index = 0;
    endtask

    localparam int REQUIRED = 27;

    task automatic read_params();
        int fd, fields, index;
        bit seen [1:REQUIRED];
        string line, name, first;
        real value;
        foreach (seen[k]) seen[k] = 0;
        fd = $fopen(PARAMS, "r");
        if (fd == 0) $fatal(1, "mic_frontend_model: cannot open %s", PARAMS);
        while ($fgets(line, fd) != 0) begin
            name = "";
            fields = $sscanf(line, "%s %f", name, value);
            if (fields <= 0 || name == "") continue;
            first = name.substr(0, 0);
            if (first == "#") continue;
            if (fields != 2) $fatal(1, "mic_frontend_model: %s: no value in line '%s'", PARAMS, line);
            set_param(name, value, index);
            if (index == 0) $fatal(1, "mic_frontend_model: %s: unknown parameter %s", PARAMS, name);
            if (seen[index]) $fatal(1, "mic_frontend_model: %s: %s given twice", PARAMS, name);
            seen[index] = 1;
        end
        $fclose(fd);
        foreach (seen[k])
            if (!seen[k]) $fatal(1, "mic_frontend_model: %s lacks parameter number %0d of the model's list", PARAMS, k);
    endtask

    // Draw a unit normal number from the seeded generator
    function automatic real gauss();
        return $dist_normal(seed, 0, 1048576) / 1048576.0;
    endfunction

    // Find how often a section of this corner is updated, a power of two
    // that keeps 64 updates in each of its time constants
    function automatic int update_interval(input real corner);
        int interval = 1;
        while (interval * 128.0 * corner <= sample_rate_hz) interval *= 2;
        return interval;
    endfunction

    // Set the coefficients of the difference equations
    task automatic derive();
        real ratio, corner, pole, alpha1, alpha2, settle1, settle2;
        pole_step = 1.0 - $exp(-2.0 * PI * preamp_pole_hz / sample_rate_hz);

        // Sections of the flicker bank, two a decade, each of variance K ln(r).
        // A slow section is updated only every few samples and held between,
        // which keeps its spectrum and saves random draws.
        ratio = $sqrt(10.0);
        for (int k = 0; k < FLICKER_SECTIONS; k++) begin
            corner = FLICKER_LOW_HZ * ratio ** k;
            flicker_interval[k] = update_interval(corner);
            pole = $exp(-2.0 * PI * corner * flicker_interval[k] / sample_rate_hz);
            flicker_pole[k] = pole;
            flicker_drive[k] = $sqrt(noise_on * preamp_flicker_v2 * $ln(ratio) * (1.0 - pole * pole));
        end
        white_sigma = $sqrt(noise_on * preamp_white_v2_hz * sample_rate_hz / 2.0);

        // Junction noise: a one-pole section whose tail is K / f^2
        junction_interval = update_interval(JUNCTION_CORNER_HZ);
        junction_pole = $exp(-2.0 * PI * JUNCTION_CORNER_HZ * junction_interval / sample_rate_hz);
        junction_drive = $sqrt(noise_on * PI * preamp_junction_v2_hz / (2.0 * JUNCTION_CORNER_HZ)
                               * (1.0 - junction_pole * junction_pole));

        // Integrators with finite OTA gain and linear settling in PH2
        alpha1 = cs1_ci1 + cr_ci1;
        alpha2 = cs2_ci2 + cd2_ci2;
        settle1 = 1.0 - $exp(-2.0 * PI * ota1_crossover_hz * transfer_s);
        settle2 = 1.0 - $exp(-2.0 * PI * ota2_crossover_hz * transfer_s);
        int1_leak = (1.0 + 1.0 / ota1_gain) / (1.0 + (1.0 + alpha1) / ota1_gain);
        int2_leak = (1.0 + 1.0 / ota2_gain) / (1.0 + (1.0 + alpha2) / ota2_gain);
        int1_step = settle1 / (1.0 + (1.0 + alpha1) / ota1_gain);
        int2_step = settle2 / (1.0 + (1.0 + alpha2) / ota2_gain);
        int1_sigma = $sqrt(noise_on * int1_noise_v2);
        int2_sigma = $sqrt(noise_on * int2_noise_v2);
    endtask

    initial begin
        read_params();
        derive();
        seed = SEED;
        dout = 0;
    end

    // Run one clock cycle of the loop
    always @(posedge clk) begin
        real preamp_noise, x, shaped, supply, dac, threshold, int1_next, int2_next;
        longint half_periods;
        logic decision;
        if (reset) begin
            // Start each noise section from its settled spread, since the slow ones
            // would take seconds to get there from zero
            for (int k = 0; k < FLICKER_SECTIONS; k++)
                flicker_state[k] = flicker_drive[k] / $sqrt(1.0 - flicker_pole[k] ** 2) * gauss();
            junction_state = junction_drive / $sqrt(1.0 - junction_pole ** 2) * gauss();
            preamp_out = 0.0;
            int1 = 0.0;
            int2 = 0.0;
            last_bit = 0;
            cycle = 0;
            dout <= 0;
        end else begin
            // Decide on int2 early in PH1
            threshold = comparator_offset_v + (last_bit ? -0.5 : 0.5) * comparator_hysteresis_v;
            decision = int2 >= threshold;
            dout <= decision;

            // Supply square wave and the DAC level that the references give
            half_periods = longint'($floor(2.0 * supply_hz * cycle / sample_rate_hz));
            supply = (half_periods % 2 == 0 ? 0.5 : -0.5) * supply_vpp;
            dac = (decision ? 1.0 : -1.0) * (dac_level_v + reference_gain * supply);

            // Preamp input noise, referred to MIC
            preamp_noise = white_sigma * gauss();
            for (int k = 0; k < FLICKER_SECTIONS; k++) begin
                if (cycle % longint'(flicker_interval[k]) == 0)
                    flicker_state[k] = flicker_pole[k] * flicker_state[k] + flicker_drive[k] * gauss();
                preamp_noise += flicker_state[k];
            end
            if (cycle % longint'(junction_interval) == 0)
                junction_state = junction_pole * junction_state + junction_drive * gauss();
            preamp_noise += junction_state;

            // Preamp: distortion on the MIC-referred level, gain, supply path, pole
            x = mic + preamp_noise;
            shaped = x + preamp_k2 * x * x + preamp_k3 * x * x * x;
            preamp_out += pole_step * (preamp_gain * shaped + supply_gain * supply - preamp_out);

            // Transfer in PH2, each integrator from its held input
            int1_next = int1_leak * int1
                + int1_step * (cs1_ci1 * (preamp_out + int1_sigma * gauss() - dac) - cr_ci1 * int2);
            int2_next = int2_leak * int2 + int2_step * (cs2_ci2 * (int1 + int2_sigma * gauss()) - cd2_ci2 * dac);
            int1 = int1_next;
            int2 = int2_next;
            last_bit = decision;
            cycle++;
        end
    end

endmodule
