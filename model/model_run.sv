// Runs the model on a list of inputs: one differential input in V a line, or "reset" to clear the delay
// line. Writes one line per conversion: code, ones, estimate, injected code and the residue in LSB.

`timescale 1ns/1ps

module model_run;

    adc_model model ();

    string params, inputs, outputs, word;
    integer input_file, output_file, code, ones, est, injected, conversions;
    real x;

    initial begin
        if (!$value$plusargs("params=%s", params) || !$value$plusargs("inputs=%s", inputs)
                || !$value$plusargs("out=%s", outputs))
            $fatal(1, "model_run: give +params=FILE +inputs=FILE +out=FILE");
        model.load(params);

        input_file = $fopen(inputs, "r");
        output_file = $fopen(outputs, "w");
        if (input_file == 0 || output_file == 0)
            $fatal(1, "model_run: cannot open %s or %s", inputs, outputs);

        conversions = 0;
        while ($fscanf(input_file, "%s", word) == 1) begin
            if (word == "reset")
                model.clear();
            else if ($sscanf(word, "%f", x) == 1) begin
                model.convert(x, code, ones, est, injected);
                $fdisplay(output_file, "%0d %0d %0d %0d %.6f", code, ones, est, injected, model.residue_lsb);
                conversions++;
            end else
                $fatal(1, "model_run: unreadable input %s", word);
        end
        $fdisplay(output_file, "end %0d", conversions);
        $fclose(output_file);
        $finish;
    end

endmodule
