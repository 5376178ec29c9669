`timescale 1ns / 1ps

module correction_reset_tb;

    localparam int STAGES = 8;
    localparam int BITS = STAGES + 2;
    localparam int LATENCY = 5;
    localparam real QUARTER = 50.0;
    localparam real SETTLE = 10.0;
    localparam int RELEASE = 8;
    localparam int SECOND_RESET = 64;
    localparam int SECOND_RELEASE = 74;
    localparam int LAST = 128;

    logic              clk = 1'b0;
    logic              rst_n;
    logic              d1;
    logic [STAGES:0]   hi, lo;
    logic [BITS-1:0]   code;

    correction dut (.clk, .rst_n, .d1, .hi, .lo, .code);

    int seed = 11;
    int edges = 0;
    int unknown_seen = 0;
    int uncleared_bits = 0;
    int live_codes = 0;
    int rising_since_release = 0;

    function automatic int unknown(logic [BITS-1:0] value);
        int count = 0;
        for (int b = 0; b < BITS; b++)
            if (value[b] !== 1'b0 && value[b] !== 1'b1)
                count++;
        return count;
    endfunction

    // known bits that are set where the cleared code is due
    function automatic int uncleared(logic [BITS-1:0] value);
        int count = 0;
        for (int b = 0; b < BITS; b++)
            if (value[b] === 1'b1)
                count++;
        return count;
    endfunction

    // digits

    // Unknown while reset is asserted, fixed-seed values from the release on. hi is set three times in
    // four, so a code taken before every stage has filled tends to lie above zero rather than clamp there.
    task drive();
        if (rst_n !== 1'b1) begin
            d1 = 1'bx;
            hi = 'x;
            lo = 'x;
        end else begin
            d1 = $random(seed);
            hi = $random(seed) | $random(seed);
            lo = $random(seed);
        end
    endtask

    // stimulus

    // Quarters as in correction_tb: clk rises in quarter 3 and falls in quarter 1, and the digits and
    // reset change in quarters 0 and 2. Reset starts unknown and is asserted at 5 ns, an edge that the
    // asynchronous clear sees.
    initial begin
        $timeformat(-9, 0, " ns", 0);
        drive();
        #5 rst_n = 1'b0;
        #(QUARTER - 5);
        for (int quarter = 1; quarter <= LAST; quarter++) begin
            case (quarter & 3)
                1: clk = 1'b0;
                3: clk = 1'b1;
                default: begin
                    if (quarter == RELEASE || quarter == SECOND_RELEASE) begin
                        rst_n = 1'b1;
                        rising_since_release = 0;
                    end
                    if (quarter == SECOND_RESET)
                        rst_n = 1'b0;
                    drive();
                end
            endcase
            #(QUARTER);
        end
        if (live_codes == 0)
            $fatal(1, "the code never left the cleared value after the latency");
        $display("edges = %0d", edges);
        $display("unknown_seen = %0d", unknown_seen);
        $display("uncleared_bits = %0d", uncleared_bits);
        $finish;
    end

    // checks

    always @(negedge rst_n) begin
        #(SETTLE);
        unknown_seen += unknown(code);
        uncleared_bits += uncleared(code);
        if (code !== '0)
            $display("code %b at %t under reset, not cleared", code, $realtime);
    end

    always @(posedge clk or negedge clk) begin
        logic rising;

        rising = clk;
        edges++;
        unknown_seen += unknown(code);
        #(SETTLE);
        unknown_seen += unknown(code);
        if (rising) begin
            if (rst_n !== 1'b1 || rising_since_release < LATENCY) begin
                uncleared_bits += uncleared(code);
                if (code !== '0)
                    $display("code %b at %t, not cleared", code, $realtime);
            end else if (code != '0)
                live_codes++;
            if (rst_n === 1'b1)
                rising_since_release++;
        end
    end

endmodule
