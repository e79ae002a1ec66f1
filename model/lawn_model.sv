// Real-number model of LAWN's analog part: 19 cells steer their currents between outp and outn,
// each along a shifted tanh with a damped-sinusoid glitch (Vandebussche et al., "Systematic Design
// of High-Accuracy Current-Steering D/A Converter Macrocells for Integrated VLSI Systems"), into
// the 100 ohm and 1 pF loads. A cell switches at clk's falling edge plus t_delay(V_out) (Chen and
// Gielen, "The analysis and improvement of a current-steering DAC's dynamic range-II: The
// output-dependent delay differences"), plus half the direction difference either way, plus the
// cell's own delay offset, plus a crowd term that grows with the number of cells switching at that
// edge. Without +params=FILE it is the ideal DAC.

`timescale 1ps / 1fs

module lawn_model (
    input  logic        clk,     // the DAC's clk pin; latches transparent while low, so cells switch on its falling edge
    input  logic [14:0] therm,   // from lawn_decoder
    input  logic [3:0]  bin,
    output real         iout_p,  // A into outp: code x I_LSB when settled
    output real         iout_n,  // A into outn: (255 - code) x I_LSB
    output real         vout_p,  // V at outp through the load
    output real         vout_n
);

    // model step
    parameter real STEP = 20.0e-12;
    localparam int CELLS = 19;
    localparam int BINARY = 4;
    localparam int MAX_LEVELS = 8;
    localparam int SCALARS = 12;
    localparam int MAX_LINES = 128;
    localparam real PI = 3.14159265358979;

    // parameters, ideal unless a file sets them
    real vdd = 1.8;
    real r_load = 100.0;
    real c_load = 1.0e-12;
    real i_cell [0:CELLS-1];
    // switching shape of the unary cells, and of the binary cells (suffix _binary), whose drivers see less gate load
    real tau [0:1] = '{1.0e-12, 1.0e-12};
    real e_glitch [0:1] = '{0.0, 0.0};
    real t_glitch [0:1] = '{50.0e-12, 50.0e-12};
    real t_direction = 0.0;
    // each cell's own delay offset, and the shift of every switching cell per unary-cell equivalent switching beside it
    real t_cell [0:CELLS-1];
    real t_crowd = 0.0;
    int  delay_count = 1;
    real delay_drop [0:MAX_LEVELS-1];
    real delay_time [0:MAX_LEVELS-1];

    // glitch shape g(x) = sin(2 pi x / t_gl) exp(-2 pi |x| / t_gl); its area of |g| is t_gl coth(pi/2) / (2 pi)
    // kind 0 is a unary cell, 1 a binary cell
    function automatic real glitch_shape(input real x, input int kind);
        real phase;
        phase = 2.0 * PI * x / t_glitch[kind];
        return $sin(phase) * $exp(-(phase < 0.0 ? -phase : phase));
    endfunction

    function automatic real glitch_shape_area(input int kind);
        return t_glitch[kind] * (1.0 + $exp(-PI)) / (1.0 - $exp(-PI)) / (2.0 * PI);
    endfunction

    // t_delay over the drop of outp below vdd, linear between the table's points and held beyond them
    function automatic real t_delay(input real drop);
        if (delay_count == 1 || drop <= delay_drop[0]) return delay_time[0];
        for (int j = 1; j < delay_count; j++)
            if (drop <= delay_drop[j])
                return delay_time[j-1] + (delay_time[j] - delay_time[j-1]) * (drop - delay_drop[j-1]) / (delay_drop[j] - delay_drop[j-1]);
        return delay_time[delay_count-1];
    endfunction

    // parameter file
    string path;
    string name;
    int    file, found, line;
    real   value;
    string seen [0:MAX_LINES-1];
    int    seen_count = 0;

    function automatic bit was_seen(input string key);
        for (int k = 0; k < seen_count; k++) if (seen[k] == key) return 1;
        return 0;
    endfunction

    // the names that a file must set: the scalars, the cells' currents and delays, then the delay table
    function automatic string required_name(input int index);
        case (index)
            0: return "vdd";
            1: return "r_load";
            2: return "c_load";
            3: return "tau";
            4: return "e_glitch";
            5: return "t_glitch";
            6: return "tau_binary";
            7: return "e_glitch_binary";
            8: return "t_glitch_binary";
            9: return "t_direction";
            10: return "t_crowd";
            11: return "delay_count";
        endcase
        if (index < SCALARS + CELLS) return $sformatf("i_cell_%0d", index - SCALARS);
        if (index < SCALARS + 2 * CELLS) return $sformatf("t_cell_%0d", index - SCALARS - CELLS);
        index -= SCALARS + 2 * CELLS;
        if (index % 2) return $sformatf("delay_time_%0d", index / 2);
        return $sformatf("delay_drop_%0d", index / 2);
    endfunction

    function automatic bit set_parameter(input string key, input real number);
        int index;
        if (key == "vdd") vdd = number;
        else if (key == "r_load") r_load = number;
        else if (key == "c_load") c_load = number;
        else if (key == "tau") tau[0] = number;
        else if (key == "e_glitch") e_glitch[0] = number;
        else if (key == "t_glitch") t_glitch[0] = number;
        else if (key == "tau_binary") tau[1] = number;
        else if (key == "e_glitch_binary") e_glitch[1] = number;
        else if (key == "t_glitch_binary") t_glitch[1] = number;
        else if (key == "t_direction") t_direction = number;
        else if (key == "t_crowd") t_crowd = number;
        else if (key == "delay_count") delay_count = int'(number);
        else if ($sscanf(key, "i_cell_%d", index) == 1 && key == $sformatf("i_cell_%0d", index) && index >= 0 && index < CELLS)
            i_cell[index] = number;
        else if ($sscanf(key, "t_cell_%d", index) == 1 && key == $sformatf("t_cell_%0d", index) && index >= 0 && index < CELLS)
            t_cell[index] = number;
        else if ($sscanf(key, "delay_drop_%d", index) == 1 && key == $sformatf("delay_drop_%0d", index) && index >= 0 && index < MAX_LEVELS)
            delay_drop[index] = number;
        else if ($sscanf(key, "delay_time_%d", index) == 1 && key == $sformatf("delay_time_%0d", index) && index >= 0 && index < MAX_LEVELS)
            delay_time[index] = number;
        else return 0;
        return 1;
    endfunction

    task automatic read_parameters(input string file_name);
        file = $fopen(file_name, "r");
        if (file == 0) $fatal(1, "lawn_model: cannot open the parameter file %s", file_name);
        line = 0;
        while (!$feof(file)) begin
            found = $fscanf(file, "%s %f\n", name, value);
            line++;
            if (found == -1) break;
            if (found != 2) $fatal(1, "lawn_model: %s line %0d is not a name and a number", file_name, line);
            if (was_seen(name)) $fatal(1, "lawn_model: %s sets %s twice", file_name, name);
            if (!set_parameter(name, value)) $fatal(1, "lawn_model: %s line %0d names no parameter (%s)", file_name, line, name);
            if (seen_count == MAX_LINES) $fatal(1, "lawn_model: %s holds too many lines", file_name);
            seen[seen_count] = name;
            seen_count++;
        end
        $fclose(file);

        for (int k = 0; k < SCALARS + 2 * CELLS; k++)
            if (!was_seen(required_name(k))) $fatal(1, "lawn_model: %s lacks %s", file_name, required_name(k));
        for (int k = SCALARS + 2 * CELLS; k < SCALARS + 2 * CELLS + 2 * delay_count; k++)
            if (!was_seen(required_name(k))) $fatal(1, "lawn_model: %s lacks %s", file_name, required_name(k));
        if (seen_count != SCALARS + 2 * CELLS + 2 * delay_count) $fatal(1, "lawn_model: %s holds table points beyond delay_count", file_name);

        if (!(vdd > 0.0 && r_load > 0.0 && c_load > 0.0 && tau[0] > 0.0 && t_glitch[0] > 0.0 && tau[1] > 0.0 && t_glitch[1] > 0.0))
            $fatal(1, "lawn_model: %s gives a non-positive vdd, r_load, c_load, tau or t_glitch", file_name);
        if (delay_count < 1 || delay_count > MAX_LEVELS) $fatal(1, "lawn_model: delay_count %0d lies outside 1 to %0d", delay_count, MAX_LEVELS);
        for (int j = 1; j < delay_count; j++)
            if (!(delay_drop[j] > delay_drop[j-1])) $fatal(1, "lawn_model: the t_delay table's drops do not rise");
        for (int k = 0; k < CELLS; k++)
            if (!(i_cell[k] > 0.0)) $fatal(1, "lawn_model: cell %0d carries no current", k);
    endtask

    initial begin
        for (int k = 0; k < CELLS; k++) begin
            i_cell[k] = (k < BINARY ? real'(1 << k) : 16.0) * 2.0e-3 / 255.0;
            t_cell[k] = 0.0;
        end
        delay_drop[0] = 0.0;
        delay_time[0] = 0.0;
        if ($value$plusargs("params=%s", path)) read_parameters(path);
    end

    // cell states and transitions
    // Cells of one kind that switch one way at one instant share one tanh and one glitch over their summed
    // current, so cells of equal delay cost the model's step no more than one cell.
    localparam int GROUPS = 2 * CELLS;
    logic [CELLS-1:0] state = '0;
    real settled_p, settled_n;
    real group_current [0:GROUPS-1];
    real group_time [0:GROUPS-1];
    real group_sign [0:GROUPS-1];
    int  group_kind [0:GROUPS-1];
    int  group_count = 0;
    real active_until = -1.0;
    event kick, stepped;

    initial begin
        #0;
        settled_p = 0.0;
        settled_n = 0.0;
        for (int k = 0; k < CELLS; k++) settled_n += i_cell[k];
        iout_p = settled_p;
        iout_n = settled_n;
        vout_p = vdd - r_load * iout_p;
        vout_n = vdd - r_load * iout_n;
    end

    always @(negedge clk) begin : switch_cells
        logic [CELLS-1:0] next;
        real now, base, settling, crowd, instant, sign;
        int g, kind;
        now = $realtime * 1.0e-12;
        next = {therm, bin};

        // unary-cell equivalents switching at this edge, a binary cell of n units counting n/16
        crowd = 0.0;
        for (int k = 0; k < CELLS; k++)
            if (next[k] != state[k]) crowd += (k < BINARY ? real'(1 << k) / 16.0 : 1.0);

        // the last edge's groups have settled by now, and the settled currents already hold them
        group_count = 0;
        base = now + t_delay(vdd - vout_p) + t_crowd * (crowd - 1.0);
        for (int k = 0; k < CELLS; k++)
            if (next[k] != state[k]) begin
                kind = k < BINARY ? 1 : 0;
                sign = next[k] ? 1.0 : -1.0;
                instant = base + (next[k] ? 0.5 : -0.5) * t_direction + t_cell[k];
                g = 0;
                while (g < group_count && !(group_kind[g] == kind && group_sign[g] == sign && group_time[g] == instant)) g++;
                if (g == group_count) begin
                    group_kind[g] = kind;
                    group_sign[g] = sign;
                    group_time[g] = instant;
                    group_current[g] = 0.0;
                    group_count++;
                end
                group_current[g] += i_cell[k];
                if (next[k]) settled_p += i_cell[k]; else settled_p -= i_cell[k];
                if (next[k]) settled_n -= i_cell[k]; else settled_n += i_cell[k];
            end
        state = next;
        // moving until the latest group has settled and the loads have followed it to 1e-6
        active_until = now;
        for (g = 0; g < group_count; g++)
            if (group_time[g] > active_until) active_until = group_time[g];
        // 1 - tanh falls under 1e-6 of the step after 7 tau, the glitch's envelope after 2.2 t_glitch
        settling = 0.0;
        for (kind = 0; kind < 2; kind++) begin
            if (7.0 * tau[kind] > settling) settling = 7.0 * tau[kind];
            if (2.2 * t_glitch[kind] > settling) settling = 2.2 * t_glitch[kind];
        end
        active_until += settling + 14.0 * r_load * c_load;
        -> kick;
    end

    // output currents and the RC loads, one STEP at a time while anything moves
    real unit_glitch;
    real shift, decay, moving;
    int kind;
    always begin
        @(kick);
        decay = $exp(-STEP / (r_load * c_load));
        while ($realtime * 1.0e-12 < active_until) begin
            #(STEP * 1.0e12);
            iout_p = settled_p;
            iout_n = settled_n;
            for (int g = 0; g < group_count; g++) begin
                // s = (1 + tanh) / 2 has reached the settled state only at +inf, so its remainder is taken back
                kind = group_kind[g];
                shift = $realtime * 1.0e-12 - group_time[g];
                moving = (1.0 - $tanh(shift / tau[kind])) / 2.0;
                if (e_glitch[kind] != 0.0) begin
                    // glitch amplitude per unit of current, so that a unary cell's area of |g| on r_load is e_glitch
                    unit_glitch = e_glitch[kind] / (r_load * glitch_shape_area(kind) * 16.0 * 2.0e-3 / 255.0);
                    moving -= unit_glitch * glitch_shape(shift, kind) / 2.0;
                end
                moving *= group_sign[g] * group_current[g];
                iout_p -= moving;
                iout_n += moving;
            end
            vout_p = vdd - r_load * iout_p + (vout_p - vdd + r_load * iout_p) * decay;
            vout_n = vdd - r_load * iout_n + (vout_n - vdd + r_load * iout_n) * decay;
            -> stepped;
        end
    end

endmodule
