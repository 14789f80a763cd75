module portis_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       sat,
    output logic [3:0] code,
    output logic       done,
    output logic       nosat,
    output logic       fault
);

    logic       busy;
    logic       stuck;
    logic [3:0] trial;
    logic [3:0] kept;
    logic [4:0] result;

    // decision on the bit under trial
    always_comb begin
        kept   = sat ? (code & ~trial) : code;
        result = {1'b0, kept} + 5'd1;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy  <= 1'b0;
            stuck <= 1'b0;
            trial <= 4'b0000;
            code  <= 4'b0000;
            done  <= 1'b0;
            nosat <= 1'b0;
            fault <= 1'b0;
        end else if (!busy) begin
            if (start) begin
                busy  <= 1'b1;
                trial <= 4'b1000;
                code  <= 4'b1000;
                done  <= 1'b0;
                nosat <= 1'b0;
                fault <= 1'b0;

                // The decision sampled at the start edge was made on the code held before it. Code 0
                // turns the replica's array off, so a saturated reading there is a comparator fault.
                stuck <= sat && (code == 4'b0000);
            end
        end else if (!trial[0]) begin
            trial <= trial >> 1;
            code  <= kept | (trial >> 1);
        end else begin
            busy  <= 1'b0;
            stuck <= 1'b0;
            trial <= 4'b0000;
            done  <= 1'b1;

            // A flagged search leaves code 0. The macro reads it as full scale, and a restart from it
            // checks the comparator again.
            if (stuck) begin
                code  <= 4'b0000;
                fault <= 1'b1;
            end else if (result[4]) begin
                // code 15 never saturated, so the one above it does not exist
                code  <= 4'b1111;
                nosat <= 1'b1;
            end else begin
                code  <= result[3:0];
            end
        end
    end

endmodule
