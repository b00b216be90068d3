`timescale 1ns / 1ps

module lansi_model (
    input  logic clk,
    input  logic samp_a,
    input  logic samp_b,
    input  logic hold_a,
    input  logic hold_b,
    input  logic conv0,
    input  logic test_en,
    output logic dig_lo,
    output logic dig_hi
);

    // currents in uA, signal part x of the memory current J + x
    real iin = 0.0;
    real held;
    real itest;
    real residue;
    real memory_a = 0.0;
    real memory_b = 0.0;

    // fitted parameters, read from the file given by +params=
    real hold_c0, hold_c1, hold_c2, hold_c3;
    real doubler_gain, doubler_offset;
    real sub1, sub2;
    real thr_lo, thr_hi;
    real noise;

    integer seed = 1;

    localparam int PARAMETERS = 11;

    function automatic string parameter_name(input int index);
        case (index)
            0:  return "hold_c0";
            1:  return "hold_c1";
            2:  return "hold_c2";
            3:  return "hold_c3";
            4:  return "doubler_gain";
            5:  return "doubler_offset";
            6:  return "sub1";
            7:  return "sub2";
            8:  return "thr_lo";
            9:  return "thr_hi";
            10: return "noise";
            default: return "";
        endcase
    endfunction

    function automatic int parameter_index(input string name);
        for (int i = 0; i < PARAMETERS; i++)
            if (parameter_name(i) == name) return i;
        return -1;
    endfunction

    task automatic set_parameter(input int index, input real value);
        case (index)
            0:  hold_c0 = value;
            1:  hold_c1 = value;
            2:  hold_c2 = value;
            3:  hold_c3 = value;
            4:  doubler_gain = value;
            5:  doubler_offset = value;
            6:  sub1 = value;
            7:  sub2 = value;
            8:  thr_lo = value;
            9:  thr_hi = value;
            10: noise = value;
        endcase
    endtask

    initial begin : load
        string path, line, name, rest;
        int file, count, index, number;
        real value;
        bit seen [PARAMETERS];

        if (!$value$plusargs("params=%s", path))
            $fatal(1, "lansi_model: no parameter file, give +params=PATH");
        void'($value$plusargs("seed=%d", seed));
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "lansi_model: cannot open %s", path);

        number = 0;
        while ($fgets(line, file) != 0) begin
            number++;
            for (int i = 0; i < line.len(); i++)
                if (line[i] == "#") begin
                    line = line.substr(0, i - 1);
                    break;
                end
            name = "";
            rest = "";
            count = $sscanf(line, "%s %f %s", name, value, rest);
            if (name == "") continue;
            if (count != 2)
                $fatal(1, "lansi_model: %s line %0d is not 'name value': %s", path, number, line);
            index = parameter_index(name);
            if (index < 0)
                $fatal(1, "lansi_model: %s line %0d names no parameter: %s", path, number, name);
            if (seen[index])
                $fatal(1, "lansi_model: %s gives %s twice", path, name);
            seen[index] = 1'b1;
            set_parameter(index, value);
        end
        $fclose(file);

        for (int i = 0; i < PARAMETERS; i++)
            if (!seen[i]) $fatal(1, "lansi_model: %s has no %s", path, parameter_name(i));
        if (noise < 0.0)
            $fatal(1, "lansi_model: %s gives a negative noise", path);
    end

    // hold error of a memory against the current that it sampled
    function automatic real hold_error(input real sampled);
        return hold_c0 + sampled * (hold_c1 + sampled * (hold_c2 + sampled * hold_c3));
    endfunction

    function automatic real sampled_noise();
        return noise * $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    function automatic real stored(input real sampled);
        return sampled + hold_error(sampled) + sampled_noise();
    endfunction

    // stage: the held current doubled, less the digit sources
    always @* held = hold_a ? memory_a : hold_b ? memory_b : 0.0;
    always @* itest = test_en ? held : 0.0;
    always @* residue = doubler_gain * held + doubler_offset
                          - (dig_lo ? sub1 : 0.0) - (dig_hi ? sub2 - sub1 : 0.0);

    // comparators latch at the clock fall
    initial {dig_lo, dig_hi} = 2'b00;
    always @(negedge clk) begin
        dig_lo <= held > thr_lo;
        dig_hi <= held > thr_hi;
    end

    // A memory opens at the clock rise. This block reads the phases and the held current as they
    // were before the edge, because the controller moves them with nonblocking assignments.
    always @(posedge clk) begin
        if (samp_a) memory_a <= stored(conv0 ? iin : residue);
        if (samp_b) memory_b <= stored(residue);
    end

endmodule
