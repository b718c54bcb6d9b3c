// Band curves of the behavioural plants (plant.sv, ideal_plant.sv), included inside
// each plant's module: 16 cubics from a +bands file of four coefficients a line (Hz,
// over x = (vctrl - 0.35) / 0.15), and the frequency they give, straight beyond the window.

    real coefficient [16][4];

    task automatic read_bands(input string who);
        string path;
        int file, items;
        real a0, a1, a2, a3;
        if (!$value$plusargs("bands=%s", path)) $fatal(1, "%s: no +bands file", who);
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "%s: cannot open %s", who, path);
        for (int index = 0; index < 16; index++) begin
            items = $fscanf(file, "%f %f %f %f\n", a0, a1, a2, a3);
            coefficient[index][0] = a0;
            coefficient[index][1] = a1;
            coefficient[index][2] = a2;
            coefficient[index][3] = a3;
            if (items != 4) $fatal(1, "%s: band %0d unreadable in %s", who, index, path);
        end
        $fclose(file);
    endtask

    // cubic over the window, straight beyond it (Hz)
    function automatic real band_frequency(input int code, input real voltage);
        real x, bounded, curve, slope;
        x = (voltage - 0.35) / 0.15;
        bounded = (x > 1.0) ? 1.0 : (x < -1.0) ? -1.0 : x;
        curve = coefficient[code][0] + coefficient[code][1] * bounded + coefficient[code][2] * bounded * bounded
                 + coefficient[code][3] * bounded * bounded * bounded;
        slope = coefficient[code][1] + 2.0 * coefficient[code][2] * bounded + 3.0 * coefficient[code][3] * bounded * bounded;
        return curve + slope * (x - bounded);
    endfunction
