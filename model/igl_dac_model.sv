// Real-number model of the igltrimdac current array, driven by the select lines of igl_ctrl
//
// Parameter file: one parameter a line, a name followed by its values, blank lines and lines starting with # are
// skipped. Every name below must be present exactly once.
//   iref_int       A      internal reference current
//   w_fixed               fixed width of the reference device
//   w_seg          x6     trim segment widths, TRIM[0] first
//   w_cell         x32    coarse cell widths, chain position 0 first
//   fine_fraction  x31    share of the divided cell that FINE[i] steers to the output, FINE[0] first
//   g_out          S      output conductance
//   v_nom          V      output voltage at which the array was characterised

module igl_dac_model #(
    parameter PARAMETER_FILE = "tests/cases/dac_model_nominal.txt"
) (
    input  logic [3:0]  ROW,
    input  logic [7:0]  COL,
    input  logic [30:0] FINE,
    input  logic [5:0]  TRIM,
    input  real         vout,
    output real         iout,
    output logic        selected
);

    real iref_int;
    real w_fixed;
    real w_seg[6];
    real w_cell[32];
    real fine_fraction[31];
    real g_out;
    real v_nom;
    bit  loaded;

    // Parameter file
    localparam int PARAMETER_COUNT = 7;
    real values[32];
    int  seen[PARAMETER_COUNT];

    typedef logic [8*24-1:0] word_t;

    // Icarus keeps a word read by %s right-aligned in a vector
    function automatic logic [7:0] first_character(input word_t word);
        first_character = 8'h00;
        for (int i = 0; i < $bits(word) / 8; i++)
            if (word[8*i +: 8] != 8'h00) first_character = word[8*i +: 8];
    endfunction

    task automatic read_values(input int file, input word_t name, input int count);
        for (int i = 0; i < count; i++)
            if ($fscanf(file, "%f", values[i]) != 1)
                $fatal(1, "igl_dac_model: %0s needs %0d values in %s", name, count, PARAMETER_FILE);
    endtask

    initial begin
        int    file;
        int    index;
        word_t name;
        logic [8*1024-1:0] rest;

        file = $fopen(PARAMETER_FILE, "r");
        if (file == 0)
            $fatal(1, "igl_dac_model: cannot open %s", PARAMETER_FILE);

        while ($fscanf(file, "%s", name) == 1) begin
            if (first_character(name) == "#") begin
                void'($fgets(rest, file));
                continue;
            end
            case (name)
                "iref_int":      begin index = 0; read_values(file, name, 1); iref_int = values[0]; end
                "w_fixed":       begin index = 1; read_values(file, name, 1); w_fixed = values[0]; end
                "g_out":         begin index = 2; read_values(file, name, 1); g_out = values[0]; end
                "v_nom":         begin index = 3; read_values(file, name, 1); v_nom = values[0]; end
                "w_seg":         begin
                    index = 4;
                    read_values(file, name, 6);
                    foreach (w_seg[i]) w_seg[i] = values[i];
                end
                "w_cell":        begin
                    index = 5;
                    read_values(file, name, 32);
                    foreach (w_cell[i]) w_cell[i] = values[i];
                end
                "fine_fraction": begin
                    index = 6;
                    read_values(file, name, 31);
                    foreach (fine_fraction[i]) fine_fraction[i] = values[i];
                end
                default: $fatal(1, "igl_dac_model: unknown parameter %0s in %s", name, PARAMETER_FILE);
            endcase
            seen[index]++;
        end
        $fclose(file);

        foreach (seen[i])
            if (seen[i] != 1)
                $fatal(1, "igl_dac_model: %s has a parameter missing or repeated", PARAMETER_FILE);
        loaded = 1'b1;
    end

    // Chain position p sits at row p / 8, column p % 8 on even rows and 7 - p % 8 on odd ones
    function automatic bit cell_selected(input int position);
        int row, column;
        row = position / 8;
        column = (row % 2 == 0) ? position % 8 : 7 - position % 8;
        return ROW[row] === 1'b1 && COL[column] === 1'b1;
    endfunction

    function automatic real trim_width();
        real width;
        width = w_fixed;
        for (int i = 0; i < 6; i++)
            if (TRIM[i]) width += w_seg[i];
        return width;
    endfunction

    function automatic real unit_current(input int position);
        return iref_int * w_cell[position] / trim_width();
    endfunction

    // The lowest selected cell feeds the fine divider, cells below it go to the output
    always @(ROW, COL, FINE, TRIM, vout, loaded) begin
        real current;
        int  divided;

        divided = -1;
        for (int p = 31; p >= 0; p--)
            if (cell_selected(p)) divided = p;

        current = 0.0;
        if (loaded && divided >= 0) begin
            for (int k = 0; k < divided; k++)
                current += unit_current(k);
            for (int i = 0; i < 31; i++)
                if (FINE[i]) current += unit_current(divided) * fine_fraction[i];
            current += g_out * (vout - v_nom);
        end

        selected = (divided >= 0);
        iout = current;
    end

endmodule
