// Brovane channel model

// The output is the phasor of the fundamental at the 50-ohm load, in volts peak.
// A(16m) is held for m = 0 to 15. An LSB cell adds its fraction of A(16), measured
// at codes 1, 2, 4 and 8, scaled to the local segment step, because the cells are
// current-limited at low codes and voltage-limited at full code.
//
//   A(16m + l) = A(16m) + sum over set bits b of l: f(b) * (A(16m + 16) - A(16m))
//   f(b)       = (A(b) - A(0)) / (A(16) - A(0))
//
// Above code 240 the step is A(240) - A(224). The table is read from +model_table=PATH.
module brovane_model (
    input  logic [14:0] en_t,
    input  logic [3:0]  en_b,
    output real         out_re,
    output real         out_im,
    output real         pout_dbm,
    output logic        known,
    output logic        thermometer
);

    real segment_re [0:15];
    real segment_im [0:15];
    real lsb_re [0:3];
    real lsb_im [0:3];
    real load_ohm;
    real carrier_hz;
    string corner;
    string view;
    logic loaded = 1'b0;

    // Read the table
    initial begin : read_table
        string path;
        string key;
        string line;
        integer file;
        integer count;
        integer index;
        integer segments;
        integer lsbs;
        real re;
        real im;

        load_ohm = 0.0;
        carrier_hz = 0.0;
        corner = "";
        view = "";
        segments = 0;
        lsbs = 0;
        for (index = 0; index < 16; index = index + 1) begin
            segment_re[index] = 0.0;
            segment_im[index] = 0.0;
        end
        for (index = 0; index < 4; index = index + 1) begin
            lsb_re[index] = 0.0;
            lsb_im[index] = 0.0;
        end
        if (!$value$plusargs("model_table=%s", path))
            $fatal(1, "brovane_model: no table; give +model_table=PATH");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "brovane_model: cannot open table %0s", path);

        while (!$feof(file)) begin
            line = "";
            count = $fgets(line, file);
            key = "";
            if (count > 0)
                count = $sscanf(line, "%s", key);
            if (key.len() > 0 && key.substr(0, 0) != "#") begin
                if (key == "corner") begin
                    count = $sscanf(line, "%s %s", key, corner);
                end else if (key == "view") begin
                    count = $sscanf(line, "%s %s", key, view);
                end else if (key == "load_ohm") begin
                    count = $sscanf(line, "%s %f", key, load_ohm);
                end else if (key == "carrier_hz") begin
                    count = $sscanf(line, "%s %f", key, carrier_hz);
                end else if (key == "segment") begin
                    count = $sscanf(line, "%s %d %f %f", key, index, re, im);
                    if (count != 4 || index < 0 || index > 240 || index % 16 != 0)
                        $fatal(1, "brovane_model: %0s: bad segment row: %0s", path, line);
                    segment_re[index / 16] = re;
                    segment_im[index / 16] = im;
                    segments = segments + 1;
                end else if (key == "lsb") begin
                    count = $sscanf(line, "%s %d %f %f", key, index, re, im);
                    if (count != 4 || !(index == 1 || index == 2 || index == 4 || index == 8))
                        $fatal(1, "brovane_model: %0s: bad lsb row: %0s", path, line);
                    lsb_re[$clog2(index)] = re;
                    lsb_im[$clog2(index)] = im;
                    lsbs = lsbs + 1;
                end else if (key != "state") begin
                    $fatal(1, "brovane_model: %0s: unknown row: %0s", path, line);
                end
            end
        end
        $fclose(file);

        // Check the table is whole
        if (segments != 16 || lsbs != 4)
            $fatal(1, "brovane_model: %0s holds %0d segment and %0d lsb rows, not 16 and 4",
                   path, segments, lsbs);
        if (load_ohm <= 0.0)
            $fatal(1, "brovane_model: %0s has no positive load_ohm", path);
        loaded = 1'b1;
    end

    // Sum the cells
    // The table's arrival is an event too, so that enables set at time zero are seen.
    always @(en_t, en_b, loaded) begin : output_phasor
        integer cells;
        integer bit_index;
        real step_re;
        real step_im;

        known = ((^en_t) !== 1'bx) && ((^en_b) !== 1'bx);
        cells = 0;
        for (bit_index = 0; bit_index < 15; bit_index = bit_index + 1)
            if (en_t[bit_index] === 1'b1)
                cells = cells + 1;
        thermometer = known && (en_t == (15'h7fff >> (15 - cells)));

        if (cells < 15) begin
            step_re = segment_re[cells + 1] - segment_re[cells];
            step_im = segment_im[cells + 1] - segment_im[cells];
        end else begin
            step_re = segment_re[15] - segment_re[14];
            step_im = segment_im[15] - segment_im[14];
        end

        out_re = segment_re[cells];
        out_im = segment_im[cells];
        for (bit_index = 0; bit_index < 4; bit_index = bit_index + 1) begin
            if (en_b[bit_index] === 1'b1) begin
                out_re = out_re + lsb_re[bit_index] * step_re - lsb_im[bit_index] * step_im;
                out_im = out_im + lsb_re[bit_index] * step_im + lsb_im[bit_index] * step_re;
            end
        end
        if (!known) begin
            out_re = 0.0;
            out_im = 0.0;
        end

        if (load_ohm > 0.0 && (out_re != 0.0 || out_im != 0.0))
            pout_dbm = 10.0 * $log10((out_re * out_re + out_im * out_im) / (2.0 * load_ohm) / 1.0e-3);
        else
            pout_dbm = -300.0;
    end

endmodule
