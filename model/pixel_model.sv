// Real-number model of the brume-pixel for array simulations. The front end is one pole on ln I,
// and the filtered level is compared with the level stored at the last reset against theta_off
// and theta_on, the trip distances over the chain's gain. A request stays asserted until the
// acknowledge resets the pixel, the reset is held for the refractory time after the acknowledge
// falls, and the stored level drifts at the leak rate. The figures are the block runs' of one
// corner, read from a parameter file (+pixel_params=FILE overrides PARAMS).
`timescale 1ns / 1ps

module pixel_model #(
    parameter string PARAMS = "pixel_params.txt",
    parameter real STEP_NS = 1000.0
) (
    input  real  log_intensity,
    input  logic ack,
    output logic nreq_on,
    output logic nreq_off
);

    localparam real PI = 3.141592653589793;

    // block figures, read from PARAMS
    real front_end_gain_v;
    real front_end_band_hz;
    real diff_gain_off;
    real diff_gain_on;
    real trip_off_v;
    real trip_on_v;
    real leak_v_per_s;
    real refractory_s;

    // derived
    real volts_off;
    real volts_on;
    real theta_off;
    real theta_on;
    real leak_per_s;
    real pole_step;

    // state
    real filtered;
    real stored;
    real contrast;
    real released_at_ns;
    logic in_reset;

    // a decimal number: sign, digits with at most one point, then an optional exponent
    function automatic bit is_number(input string text);
        bit digits;
        bit point;
        bit exponent;
        byte c;
        digits = 0;
        point = 0;
        exponent = 0;
        for (int i = 0; i < text.len(); i++) begin
            c = text[i];
            if (c >= "0" && c <= "9") digits = 1;
            else if (c == "." && !point && !exponent) point = 1;
            else if ((c == "e" || c == "E") && digits && !exponent) begin
                exponent = 1;
                digits = 0;
            end else if ((c == "+" || c == "-") && (i == 0 || text[i - 1] == "e" || text[i - 1] == "E")) ;
            else return 0;
        end
        return digits;
    endfunction

    // whitespace-separated words of one line
    string name;
    string equals;
    string number;
    int word_count;

    task automatic split(input string line);
        int start;
        byte c;
        word_count = 0;
        start = -1;
        for (int i = 0; i <= line.len(); i++) begin
            c = (i < line.len()) ? line[i] : " ";
            if (c == 8'd32 || c == 8'd9 || c == 8'd10 || c == 8'd13) begin
                if (start >= 0) begin
                    if (word_count == 0) name = line.substr(start, i - 1);
                    if (word_count == 1) equals = line.substr(start, i - 1);
                    if (word_count == 2) number = line.substr(start, i - 1);
                    word_count++;
                    start = -1;
                end
            end else if (start < 0) begin
                start = i;
            end
        end
    endtask

    task automatic read_params();
        int fd;
        int line_number;
        int found;
        string path;
        string line;
        real value;

        path = PARAMS;
        void'($value$plusargs("pixel_params=%s", path));
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "pixel_model: cannot open parameter file %s", path);
        found = 0;
        line_number = 0;
        while ($fgets(line, fd) > 0) begin
            line_number++;
            split(line);
            if (word_count == 0 || name[0] == "#") continue;
            if (word_count != 3 || equals != "=" || !is_number(number))
                $fatal(1, "pixel_model: %s line %0d is not 'name = number': %s", path, line_number, line);
            value = number.atoreal();
            if (name == "front_end_gain_v") begin front_end_gain_v = value; found |= 1; end
            else if (name == "front_end_band_hz") begin front_end_band_hz = value; found |= 2; end
            else if (name == "diff_gain_off") begin diff_gain_off = value; found |= 4; end
            else if (name == "diff_gain_on") begin diff_gain_on = value; found |= 128; end
            else if (name == "trip_off_v") begin trip_off_v = value; found |= 8; end
            else if (name == "trip_on_v") begin trip_on_v = value; found |= 16; end
            else if (name == "leak_v_per_s") begin leak_v_per_s = value; found |= 32; end
            else if (name == "refractory_s") begin refractory_s = value; found |= 64; end
            else $fatal(1, "pixel_model: %s line %0d: unknown name %s", path, line_number, name);
        end
        $fclose(fd);
        if (found != 255) $fatal(1, "pixel_model: %s lacks a figure (found mask %0d of 255)", path, found);
        if (front_end_gain_v <= 0 || front_end_band_hz <= 0 || diff_gain_off <= 0 || diff_gain_on <= 0 || trip_off_v <= 0
            || trip_on_v <= 0 || refractory_s < 0)
            $fatal(1, "pixel_model: %s: gains, band and trip distances must be positive", path);
    endtask

    initial begin
        read_params();

        // contrast thresholds and leak in units of ln I, each side with its own gain
        volts_off = front_end_gain_v * diff_gain_off;
        volts_on = front_end_gain_v * diff_gain_on;
        theta_off = trip_off_v / volts_off;
        theta_on = trip_on_v / volts_on;
        leak_per_s = leak_v_per_s / (0.5 * (volts_off + volts_on));
        pole_step = 1.0 - $exp(-2.0 * PI * front_end_band_hz * STEP_NS * 1e-9);

        released_at_ns = -1.0e30;
        in_reset = 1'b1;
        nreq_on = 1'b1;
        nreq_off = 1'b1;

        // the front end starts settled at the first step's light
        #(STEP_NS);
        filtered = log_intensity;
        stored = filtered;

        forever begin
            #(STEP_NS);

            // front end: one pole on ln I
            filtered = filtered + (log_intensity - filtered) * pole_step;

            // reset: while ack is high, and for the refractory time after it falls
            if (ack) released_at_ns = $realtime + refractory_s * 1e9;
            in_reset = ack || ($realtime < released_at_ns);

            // a leak that raises vdiff (toward ON) lowers the stored level
            if (in_reset) stored = filtered;
            else stored = stored - leak_per_s * STEP_NS * 1e-9;
            contrast = filtered - stored;

            nreq_off = !(!in_reset && contrast <= -theta_off);
            nreq_on = !(!in_reset && contrast >= theta_on);
        end
    end

endmodule
