// Sequencer reset testbench

module seq_reset;

    localparam integer HALF_PERIOD = 5;
    localparam integer LEVELS = 4;
    localparam integer START_CASES = LEVELS ** 5;
    localparam integer TESTER_CASES = 2 ** 3;
    localparam integer CASES = START_CASES * TESTER_CASES;
    localparam integer CLOCK_CHECKS = 4;
    localparam logic [3:0] LEVEL_TABLE = 4'bzx10;

    logic [CASES - 1:0] clk;
    logic [CASES - 1:0] rst_n;
    logic [CASES - 1:0] pump_en;
    logic [CASES - 1:0] test_en;
    logic [CASES - 1:0] step;

    wire [CASES - 1:0] up_en;
    wire [CASES - 1:0] dn_en;
    wire [CASES - 1:0] up_frc;
    wire [CASES - 1:0] dn_frc;
    wire [CASES - 1:0] test_sel;
    wire [CASES - 1:0] pre;
    wire [2 * CASES - 1:0] state;

    integer checks;
    integer cases_checked;
    integer unknown;
    integer reported;

    // One sequencer for each case, so that each starts from power-up
    cp_seq dut [CASES - 1:0] (
        .clk(clk), .rst_n(rst_n), .pump_en(pump_en), .test_en(test_en), .step(step),
        .up_en(up_en), .dn_en(dn_en), .up_frc(up_frc), .dn_frc(dn_frc),
        .test_sel(test_sel), .pre(pre), .state(state)
    );

    // Starting level of one input in one case
    // The case index holds the tester levels of pump_en, test_en and step
    // in its low three bits, then one base-4 digit each for the starting
    // levels of rst_n, clk, pump_en, test_en and step (0, 1, x, z).
    function automatic integer start_code(input integer index, input integer input_number);
        return index / TESTER_CASES / (LEVELS ** input_number) % LEVELS;
    endfunction

    function automatic logic start_level(input integer index, input integer input_number);
        return LEVEL_TABLE[start_code(index, input_number)];
    endfunction

    function automatic logic tester_level(input integer index, input integer bit_number);
        return (index % TESTER_CASES) >> bit_number & 1;
    endfunction

    // Describe one case for a failure message
    function automatic string case_text(input integer index);
        return $sformatf("start rst_n=%b clk=%b pump_en=%b test_en=%b step=%b, tester pump_en=%b test_en=%b step=%b",
                         start_level(index, 0), start_level(index, 1), start_level(index, 2),
                         start_level(index, 3), start_level(index, 4),
                         tester_level(index, 2), tester_level(index, 1), tester_level(index, 0));
    endfunction

    // Count the outputs of every case that are X or Z
    task automatic check_all(input string where);
        logic [7:0] value;
        integer found;
        integer bit_number;
        for (integer index = 0; index < CASES; index++) begin
            value = {up_en[index], dn_en[index], up_frc[index], dn_frc[index],
                     test_sel[index], pre[index], state[2 * index +: 2]};
            found = 0;
            for (bit_number = 0; bit_number < 8; bit_number++)
                if (value[bit_number] === 1'bx || value[bit_number] === 1'bz)
                    found++;
            checks++;
            unknown += found;
            if (found > 0 && reported < 20) begin
                reported++;
                $display("unknown output %s at %0d ns: %b (%s)", where, $time, value, case_text(index));
            end
        end
    endtask

    initial begin
        checks = 0;
        unknown = 0;
        reported = 0;
        $display("seq_reset: %0d cases", CASES);

        // Apply every starting level, rst_n included
        #10;
        $display("case starting levels 0, 1, x and z");
        for (integer index = 0; index < CASES; index++) begin
            rst_n[index] = start_level(index, 0);
            clk[index] = start_level(index, 1);
            pump_en[index] = start_level(index, 2);
            test_en[index] = start_level(index, 3);
            step[index] = start_level(index, 4);
        end

        // Assert reset with the other inputs still at their starting levels
        #20;
        $display("case reset with the inputs at their starting levels");
        rst_n = '0;

        // Drive every input to a tester level and release reset
        #20;
        $display("case tester levels, then reset released");
        clk = '0;
        for (integer index = 0; index < CASES; index++) begin
            pump_en[index] = tester_level(index, 2);
            test_en[index] = tester_level(index, 1);
            step[index] = tester_level(index, 0);
        end
        #(2 * HALF_PERIOD) rst_n = '1;
        #1 check_all("after release");

        // Clock with the tester levels held
        repeat (CLOCK_CHECKS) begin
            #(HALF_PERIOD - 1) clk = '1;
            #1 check_all("after a clock edge");
            #(HALF_PERIOD - 1) clk = '0;
            #1;
        end

        cases_checked = checks / (CLOCK_CHECKS + 1);
        $display("seq_reset: cases = %0d checks = %0d unknown = %0d", cases_checked, checks, unknown);
        $display("seq_reset: done");
        $finish;
    end

endmodule
