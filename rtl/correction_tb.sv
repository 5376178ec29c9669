`timescale 1ns / 1ps

module correction_tb;

    localparam int STAGES = 8;
    localparam int BITS = STAGES + 2;
    localparam int LATENCY = 5;
    localparam real QUARTER = 50.0;
    localparam int FIRST_PERIOD = 1;
    localparam int SHOWN = 20;

    logic              clk = 1'b0;
    logic              rst_n;
    logic              d1;
    logic [STAGES:0]   hi, lo;
    logic [BITS-1:0]   code;

    correction dut (.clk, .rst_n, .d1, .hi, .lo, .code);

    real               vin[];
    logic              d1_vector[];
    logic [STAGES:0]   hi_vector[];
    logic [STAGES:0]   lo_vector[];
    int                expected[];
    int                count;

    // vectors

    task load();
        string           path;
        int              file, items, number;
        real             value;
        logic            d1_word;
        logic [STAGES:0] hi_word, lo_word;

        if (!$value$plusargs("vectors=%s", path))
            $fatal(1, "no +vectors=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open %s", path);
        if ($fscanf(file, "%d\n", count) != 1 || count < 1)
            $fatal(1, "%s: the first line is not the number of vectors", path);
        vin = new[count];
        d1_vector = new[count];
        hi_vector = new[count];
        lo_vector = new[count];
        expected = new[count];
        for (int n = 0; n < count; n++) begin
            items = $fscanf(file, "%f %b %b %b %d\n", value, d1_word, hi_word, lo_word, number);
            if (items != 5)
                $fatal(1, "%s: vector %0d of %0d is missing or garbled", path, n + 1, count);
            if ((^{d1_word, hi_word, lo_word}) === 1'bx || number < 0 || number >= 2 ** BITS)
                $fatal(1, "%s: vector %0d holds an unknown digit or a code out of range", path, n + 1);
            vin[n] = value;
            d1_vector[n] = d1_word;
            hi_vector[n] = hi_word;
            lo_vector[n] = lo_word;
            expected[n] = number;
        end
        $fclose(file);
    endtask

    // clock plan

    // Times count quarter periods. clk rises in quarter 3 and falls in quarter 1 of each period.
    // Stage k (d1 is stage 1) takes sample n at quarter 2k + 1 + 4 (n + FIRST_PERIOD), and its digits
    // are driven for one quarter either side of that edge and unknown otherwise, so a capture on the
    // wrong edge shows as an unknown code.
    function automatic int window(int quarter, int stage);
        int offset = quarter - 2 * stage - 4 * FIRST_PERIOD;
        return offset >= 0 && (offset & 3) == 0 && offset / 4 < count ? offset / 4 : -1;
    endfunction

    task automatic drive(int quarter);
        int sample;
        logic [STAGES:0] hi_word, lo_word;

        sample = window(quarter, 1);
        d1 = sample >= 0 ? d1_vector[sample] : 1'bx;
        for (int i = 0; i <= STAGES; i++) begin
            sample = window(quarter, i + 2);
            hi_word = sample >= 0 ? hi_vector[sample] : 'x;
            lo_word = sample >= 0 ? lo_vector[sample] : 'x;
            hi[i] = hi_word[i];
            lo[i] = lo_word[i];
        end
    endtask

    // run

    int checked = 0;
    int failures = 0;

    initial begin
        int sample, last;

        load();
        rst_n = 1'b0;
        drive(0);
        last = 4 * (FIRST_PERIOD + count + LATENCY + 1);
        for (int quarter = 1; quarter <= last; quarter++) begin
            #(QUARTER);
            case (quarter & 3)
                1: clk = 1'b0;
                3: clk = 1'b1;
                default: drive(quarter);
            endcase
            if (quarter == 4 * FIRST_PERIOD)
                rst_n = 1'b1;

            // the code of a sample, a quarter after the rising edge that loads it
            sample = quarter / 4 - FIRST_PERIOD - LATENCY - 1;
            if ((quarter & 3) == 0 && sample >= 0 && sample < count) begin
                checked++;
                if (code !== expected[sample]) begin
                    failures++;
                    if (failures <= SHOWN)
                        $display("mismatch sample %0d vin %.9f code %b expected %0d", sample, vin[sample], code,
                                 expected[sample]);
                end
            end
        end
        $display("codes = %0d", checked);
        $display("vectors = %0d", count);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
