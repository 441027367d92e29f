// Ankora model testbench, one coherent sine record

module ankora_model_tb;

    localparam real PI = 3.141592653589793;

    logic clk;
    real u, v1, v2;
    logic [3:0] code;

    ankora_model dut (.clk(clk), .u(u), .code(code), .v1(v1), .v2(v2));

    initial begin
        string path;
        int cycles, warmup, tone_bin, file, dither_seed;
        real amplitude, dither, v1_peak, v2_peak;

        if (!$value$plusargs("codes=%s", path)) $fatal(1, "ankora_model_tb: no +codes=FILE");
        if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "ankora_model_tb: no +cycles=N");
        if (!$value$plusargs("warmup=%d", warmup)) $fatal(1, "ankora_model_tb: no +warmup=N");
        if (!$value$plusargs("tone_bin=%d", tone_bin)) $fatal(1, "ankora_model_tb: no +tone_bin=K");
        if (!$value$plusargs("amplitude=%f", amplitude)) $fatal(1, "ankora_model_tb: no +amplitude=VOLTS");
        if (!$value$plusargs("dither=%f", dither)) dither = 0.0;
        if (!$value$plusargs("dither_seed=%d", dither_seed)) dither_seed = 1;
        if (cycles < 64 || (cycles & (cycles - 1)) != 0)
            $fatal(1, "ankora_model_tb: +cycles=%0d is not a power of two of at least 64", cycles);
        if (tone_bin < 1 || tone_bin >= cycles / 2 || warmup < 0)
            $fatal(1, "ankora_model_tb: +tone_bin=%0d or +warmup=%0d out of range", tone_bin, warmup);

        file = $fopen(path, "w");
        if (file == 0) $fatal(1, "ankora_model_tb: cannot write %s", path);

        // Run the warm-up, then the record, on one continuous tone
        clk = 1'b0;
        v1_peak = 0.0;
        v2_peak = 0.0;
        #1;
        for (int sample = -warmup; sample < cycles; sample++) begin
            u = amplitude * $sin(2.0 * PI * tone_bin * sample / cycles)
                + dither * $dist_normal(dither_seed, 0, 1000000) * 1.0e-6;
            #1 clk = 1'b1;
            #1 clk = 1'b0;
            if (sample >= 0) begin
                $fdisplay(file, "%0d", code);
                if (v1 > v1_peak) v1_peak = v1;
                if (-v1 > v1_peak) v1_peak = -v1;
                if (v2 > v2_peak) v2_peak = v2;
                if (-v2 > v2_peak) v2_peak = -v2;
            end
        end
        $fclose(file);
        $display("ankora_model_tb: %0d codes written to %s, v1 peak %.4f V, v2 peak %.4f V",
                 cycles, path, v1_peak, v2_peak);
        $finish;
    end

endmodule
