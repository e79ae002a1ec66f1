// Self-checking bench of lawn_decoder driving the real-number model of the DAC
`timescale 1ns / 1ps

module lawn_decoder_tb;

    localparam real PERIOD = 10.0;
    // The register runs on lawn_clock's clkd, which rises 0.52 ns after the pin clock at tt
    // (the clock deck of the flow bench), so the decoder sees the pin clock that much later.
    localparam real CLOCK_DELAY = 0.52;
    localparam real CHECK_BEFORE_EDGE = 0.5;
    localparam real I_LSB = 2.0e-3 / 255.0;
    localparam real TOLERANCE = 0.05 * I_LSB;
    localparam int SEED = 20251;
    localparam int RANDOM_SAMPLES = 2000;
    localparam int RESET_SAMPLES = 1500;
    localparam int RESET_PULSES = 24;
    localparam int MAX_SAMPLES = 8192;
    localparam int MAX_PULSES = 32;
    localparam int SHOWN = 20;

    logic clk = 1'b1;
    logic clkd;
    logic rst_n = 1'b1;
    logic [7:0] code = 'x;
    logic [14:0] therm;
    logic [3:0] bin;
    real iout_p, iout_n, vout_p, vout_n;

    assign #(CLOCK_DELAY) clkd = clk;

    lawn_decoder decoder (.clk(clkd), .rst_n(rst_n), .code(code), .therm(therm), .bin(bin));
    lawn_model dac (.clk(clk), .therm(therm), .bin(bin), .iout_p(iout_p), .iout_n(iout_n),
                    .vout_p(vout_p), .vout_n(vout_n));

    // clk falls at 5 ns + m PERIOD, the edge that launches code m
    initial forever begin
        #(PERIOD / 2) clk = 1'b0;
        #(PERIOD / 2) clk = 1'b1;
    end

    // stimulus tables
    int codes [0:MAX_SAMPLES-1];
    int samples = 0;
    real pulse_start [0:MAX_PULSES-1];
    real pulse_end [0:MAX_PULSES-1];
    int pulses = 0;
    int seed = SEED;

    function automatic int draw(int low, int high);
        return low + int'($unsigned($random(seed)) % (high - low + 1));
    endfunction

    function automatic real draw_ns(real low, real high);
        return draw(int'(low * 100.0), int'(high * 100.0)) / 100.0;
    endfunction

    function automatic void add(int value);
        if (value >= 0 && value <= 255) begin
            codes[samples] = value;
            samples++;
        end
    endfunction

    function automatic void add_pulse(real start, real finish);
        pulse_start[pulses] = start;
        pulse_end[pulses] = finish;
        pulses++;
    endfunction

    function automatic bit reset_covers(real start, real finish);
        for (int index = 0; index < pulses; index++)
            if (pulse_start[index] <= start && pulse_end[index] >= finish) return 1'b1;
        return 1'b0;
    endfunction

    function automatic real falling_edge(int index);
        return PERIOD / 2 + index * PERIOD;
    endfunction

    // reference
    function automatic logic [14:0] thermometer(int value);
        return 15'((1 << (value / 16)) - 1);
    endfunction

    function automatic real magnitude(real value);
        return value < 0.0 ? -value : value;
    endfunction

    function automatic bit level_fits(real measured, real expected);
        return magnitude(measured - expected) <= TOLERANCE;
    endfunction

    // stream: power-up reset, every code stepped from its neighbours, random codes, random codes with reset pulses
    int reset_phase;
    int steps [0:3] = '{1, 15, 16, 17};
    real time_now;
    real length;

    initial begin
        add_pulse(1.3, 33.7);
        repeat (4) add(0);

        for (int target = 0; target < 256; target++) begin
            foreach (steps[index]) begin
                add(target);
                add(target + steps[index]);
            end
            add(target);
            add(255 - target);
        end

        repeat (RANDOM_SAMPLES) add(draw(0, 255));

        reset_phase = samples;
        repeat (RESET_SAMPLES) add(draw(0, 255));

        // short pulses inside one clock phase or across an edge, long ones over many samples
        time_now = falling_edge(reset_phase) + 20.0;
        for (int index = 0; index < RESET_PULSES; index++) begin
            length = index % 2 ? draw_ns(12.0, 150.0) : draw_ns(0.2, 4.0);
            time_now += draw_ns(20.0, 300.0);
            add_pulse(time_now, time_now + length);
            time_now += length;
        end
        if (time_now > falling_edge(samples - 4)) $fatal(1, "reset pulses run past the stream");
    end

    // reset driver
    real last_fall = -1.0;
    real last_rise = -1.0;
    bit reset_seen = 1'b0;

    initial begin
        #0;
        for (int index = 0; index < pulses; index++) begin
            #(pulse_start[index] - $realtime) rst_n = 1'b0;
            #(pulse_end[index] - $realtime) rst_n = 1'b1;
        end
    end

    always @(negedge rst_n) begin
        last_fall = $realtime;
        reset_seen = 1'b1;
    end

    always @(posedge rst_n) last_rise = $realtime;

    // code launch; code is unknown wherever reset holds until the next launch
    int launched = 0;
    bit known [0:MAX_SAMPLES-1];

    always @(negedge clk) begin
        if (launched < samples) begin
            if (reset_covers($realtime, $realtime + PERIOD)) begin
                code <= 'x;
                known[launched] = 1'b0;
            end else begin
                code <= codes[launched];
                known[launched] = 1'b1;
            end
        end
        launched++;
    end

    // checks: the register holds code m before the next falling edge, which switches the cells
    // to it, and the output is checked just before the edge after that
    int failures = 0;
    int checked = 0;
    int reset_checked = 0;
    int skipped = 0;
    int unknown_bits = 0;

    task automatic fail(string what, int index, int expected);
        failures++;
        if (failures <= SHOWN)
            $display("mismatch at %0.3f ns: %s of code %0d (index %0d), therm %b bin %b, iout_p %g iout_n %g",
                     $realtime, what, expected, index, therm, bin, iout_p, iout_n);
    endtask

    task automatic check_register(int index, int expected);
        if (therm !== thermometer(expected)) fail("therm", index, expected);
        if (bin !== 4'(expected % 16)) fail("bin", index, expected);
    endtask

    task automatic check_output(int index, int expected);
        if (!level_fits(iout_p, expected * I_LSB)) fail("iout_p", index, expected);
        if (!level_fits(iout_n, (255 - expected) * I_LSB)) fail("iout_n", index, expected);
        if (!level_fits(iout_p + iout_n, 255 * I_LSB)) fail("iout_p + iout_n", index, expected);
    endtask

    always @(posedge clk) begin
        int current, previous;
        bit register_normal, output_normal, output_zero;
        current = launched - 1;
        previous = launched - 2;

        if (previous >= 0 && previous < samples && last_rise > 0.0) begin
            output_normal = rst_n && known[previous] && last_rise < falling_edge(previous);
            output_zero = !rst_n && last_fall <= falling_edge(current);
        end else begin
            output_normal = 1'b0;
            output_zero = 1'b0;
        end

        #(PERIOD / 2 - CHECK_BEFORE_EDGE);

        if (current >= 0 && current < samples && last_rise > 0.0) begin
            register_normal = rst_n && known[current] && last_rise < falling_edge(current);
            if (register_normal) check_register(current, codes[current]);
            else if (!rst_n) check_register(current, 0);
        end

        if (output_normal) begin
            check_output(previous, codes[previous]);
            checked++;
        end else if (output_zero) begin
            check_output(previous, 0);
            reset_checked++;
        end else if (previous >= 0 && previous < samples) begin
            skipped++;
        end
    end

    // every bit of therm and bin from the first reset on, on a grid that misses every stimulus edge
    initial begin
        wait (reset_seen);
        #(0.255);
        forever begin
            for (int bit_index = 0; bit_index < 15; bit_index++)
                if (therm[bit_index] !== 1'b0 && therm[bit_index] !== 1'b1) unknown_bits++;
            for (int bit_index = 0; bit_index < 4; bit_index++)
                if (bin[bit_index] !== 1'b0 && bin[bit_index] !== 1'b1) unknown_bits++;
            #(PERIOD / 20);
        end
    end

    // summary
    initial begin
        wait (launched == samples + 3);
        @(posedge clk);
        #(PERIOD / 2);
        $display("samples = %0d", samples);
        $display("checked_windows = %0d", checked);
        $display("reset_windows = %0d", reset_checked);
        $display("skipped_windows = %0d", skipped);
        $display("failures = %0d", failures);
        $display("unknown_bits = %0d", unknown_bits);
        $finish;
    end

endmodule
