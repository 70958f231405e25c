// Brovane model code sweep

// Writes the model's output at every code to +model_codes=PATH, one row a code.
module codes_tb;

    logic [14:0] en_t;
    logic [3:0]  en_b;
    real out_re;
    real out_im;
    real pout_dbm;
    logic known;
    logic thermometer;
    string path;
    integer file;
    integer code;

    brovane_model model (.*);

    initial begin
        if (!$value$plusargs("model_codes=%s", path))
            $fatal(1, "codes_tb: give +model_codes=PATH");
        file = $fopen(path, "w");
        if (file == 0)
            $fatal(1, "codes_tb: cannot write %0s", path);
        $fdisplay(file, "# Brovane model output by code, written by model/codes_tb.sv");
        $fdisplay(file, "# corner %0s, %0s table", model.corner, model.view);
        $fdisplay(file, "# code re_v im_v pout_dbm");

        // Sweep the codes
        for (code = 0; code < 256; code = code + 1) begin
            en_t = 15'h7fff >> (15 - code[7:4]);
            en_b = code[3:0];
            #1;
            if (!known || !thermometer)
                $fatal(1, "codes_tb: code %0d gives unknown or non-thermometer enables (%b %b, %b %b)", code, en_t, en_b, known, thermometer);
            $fdisplay(file, "%0d %.9e %.9e %.6f", code, out_re, out_im, pout_dbm);
        end
        $fclose(file);
        $display("codes_tb: wrote 256 codes to %0s", path);
        $finish;
    end

endmodule
