module dryref_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       ready,
    input  logic       cmp,
    output logic       cal,
    output logic [4:0] trim,
    output logic       done
);

    localparam logic [4:0] TRIM_START = 5'b10000;
    localparam logic [2:0] WAIT_PERIODS = 3'd4;

    // the wait counter counts rising edges with ready high, so the
    // first decision is taken four edges after ready is first seen
    logic [2:0] wait_count;
    logic [4:0] trial;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cal        <= 1'b1;
            done       <= 1'b0;
            trim       <= TRIM_START;
            trial      <= TRIM_START;
            wait_count <= 3'd0;
        end else if (cal) begin
            if (!ready) begin
                trim       <= TRIM_START;
                trial      <= TRIM_START;
                wait_count <= 3'd0;
            end else if (wait_count != WAIT_PERIODS) begin
                wait_count <= wait_count + 3'd1;
            end else begin
                trim  <= (cmp ? trim : (trim & ~trial)) | (trial >> 1);
                trial <= trial >> 1;
                if (trial[0]) begin
                    cal  <= 1'b0;
                    done <= 1'b1;
                end
            end
        end
    end

endmodule
