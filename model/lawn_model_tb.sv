// Testbench of the model: plays a code file through lawn_decoder into lawn_model at 100 MS/s and
// writes the differential output (vout_n - vout_p) wherever it changes.

`timescale 1ps / 1fs

module lawn_model_tb;

    localparam int PERIOD = 10000;
    localparam int DECODER_LAG = 1000;
    localparam int MAX_CODES = 65536;

    logic clk = 1'b1;
    logic decoder_clk;
    logic rst_n = 1'b0;
    logic [7:0] code = '0;
    logic [14:0] therm;
    logic [3:0] bin;
    real iout_p, iout_n, vout_p, vout_n;

    logic [7:0] codes [0:MAX_CODES-1];
    string codes_path, out_path;
    int count, out, found, value, file;

    // clk falls at n PERIOD + PERIOD / 2 and rises at n PERIOD; the decoder's register clock follows it, as lawn_clock's delayed clock does
    always #(PERIOD / 2) clk = ~clk;
    assign #(DECODER_LAG) decoder_clk = clk;

    lawn_decoder decoder (.clk(decoder_clk), .rst_n(rst_n), .code(code), .therm(therm), .bin(bin));
    lawn_model model (.clk(clk), .therm(therm), .bin(bin), .iout_p(iout_p), .iout_n(iout_n), .vout_p(vout_p), .vout_n(vout_n));

    // record every model step, and each falling edge, so that the held level ends where the model starts to step
    always @(model.stepped or negedge clk)
        if (out != 0) $fwrite(out, "%0d %.9e\n", $realtime, vout_n - vout_p);

    initial begin
        if (!$value$plusargs("codes=%s", codes_path)) $fatal(1, "lawn_model_tb: no +codes=FILE");
        if (!$value$plusargs("out=%s", out_path)) $fatal(1, "lawn_model_tb: no +out=FILE");
        file = $fopen(codes_path, "r");
        if (file == 0) $fatal(1, "lawn_model_tb: cannot open %s", codes_path);
        count = 0;
        while (!$feof(file)) begin
            found = $fscanf(file, "%d\n", value);
            if (found == -1) break;
            if (found != 1 || value < 0 || value > 255 || count == MAX_CODES)
                $fatal(1, "lawn_model_tb: %s line %0d is not a code", codes_path, count + 1);
            codes[count] = value[7:0];
            count++;
        end
        $fclose(file);
        if (count == 0) $fatal(1, "lawn_model_tb: %s holds no code", codes_path);

        out = $fopen(out_path, "w");
        if (out == 0) $fatal(1, "lawn_model_tb: cannot write %s", out_path);
        #1 $fwrite(out, "%0d %.9e\n", $realtime, vout_n - vout_p);

        // code m is launched on the falling edge of period m, registered on the next rising edge and
        // played from the falling edge after that
        #(PERIOD / 4);
        rst_n = 1'b1;
        for (int m = 0; m < count; m++) begin
            @(negedge clk);
            code = codes[m];
        end
        repeat (2) @(negedge clk);
        #(PERIOD / 2 - 1);
        $fwrite(out, "%0d %.9e\n", $realtime, vout_n - vout_p);
        $fclose(out);
        $finish;
    end

endmodule
