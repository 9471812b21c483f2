// Prints the model's sunk current at every code, one "code current" line each
module model_tb #(
    parameter string PARAMETER_FILE = "tests/cases/dac_model_nominal.txt",
    parameter int    TRIM_CODE = 30,
    parameter real   VOUT = 1.65
);

    logic [3:0]  row;
    logic [7:0]  column;
    logic [30:0] fine;
    logic [5:0]  trim;
    real         vout;
    real         iout;
    logic        selected;

    igl_dac_model #(.PARAMETER_FILE(PARAMETER_FILE)) dut (
        .ROW(row), .COL(column), .FINE(fine), .TRIM(trim),
        .vout(vout), .iout(iout), .selected(selected)
    );

    initial begin
        int coarse, r;
        trim = TRIM_CODE[5:0];
        vout = VOUT;
        #1;
        for (int code = 0; code < 1024; code++) begin
            coarse = code / 32;
            r = coarse / 8;
            row = 4'b0001 << r;
            column = 8'b0000_0001 << ((r % 2 == 0) ? coarse % 8 : 7 - coarse % 8);
            fine = (31'b1 << (code % 32)) - 31'b1;
            #1;
            if (!selected) $fatal(1, "model_tb: no cell selected at code %0d", code);
            $display("%0d %.12e", code, iout);
        end
        $finish(0);
    end

endmodule
