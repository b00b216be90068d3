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

    // currents in uA: the pin current iin, and the signal part x of each memory current J + x
    real iin = 0.0;
    real held;
    real itest;
    real residue;
    real memory_a = 0.0;
    real memory_b = 0.0;

    // fitted parameters, read from the file given by +params=
    real input_c0, input_c1, input_c2, input_c3;
    real hold_a_c0, hold_a_c1, hold_a_c2, hold_a_c3;
    real hold_b_c0, hold_b_c1, hold_b_c2, hold_b_c3;
    real doubler_gain, doubler_offset, doubler_c2, doubler_c3;
    real residue_c2, residue_c3;
    real sub1, sub2;
    real thr_lo, thr_hi;
    real noise;

    integer seed = 1;

    localparam int PARAMETERS = 23;

    function automatic string parameter_name(input int index);
        case (index)
            0:  return "input_c0";
            1:  return "input_c1";
            2:  return "input_c2";
            3:  return "input_c3";
            4:  return "hold_a_c0";
            5:  return "hold_a_c1";
            6:  return "hold_a_c2";
            7:  return "hold_a_c3";
            8:  return "hold_b_c0";
            9:  return "hold_b_c1";
            10: return "hold_b_c2";
            11: return "hold_b_c3";
            12: return "doubler_gain";
            13: return "doubler_offset";
            14: return "doubler_c2";
            15: return "doubler_c3";
            16: return "residue_c2";
            17: return "residue_c3";
            18: return "sub1";
            19: return "sub2";
            20: return "thr_lo";
            21: return "thr_hi";
            22: return "noise";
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
            0:  input_c0 = value;
            1:  input_c1 = value;
            2:  input_c2 = value;
            3:  input_c3 = value;
            4:  hold_a_c0 = value;
            5:  hold_a_c1 = value;
            6:  hold_a_c2 = value;
            7:  hold_a_c3 = value;
            8:  hold_b_c0 = value;
            9:  hold_b_c1 = value;
            10: hold_b_c2 = value;
            11: hold_b_c3 = value;
            12: doubler_gain = value;
            13: doubler_offset = value;
            14: doubler_c2 = value;
            15: doubler_c3 = value;
            16: residue_c2 = value;
            17: residue_c3 = value;
            18: sub1 = value;
            19: sub2 = value;
            20: thr_lo = value;
            21: thr_hi = value;
            22: noise = value;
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

    function automatic real cubic(input real x, input real c0, input real c1, input real c2, input real c3);
        return c0 + x * (c1 + x * (c2 + x * c3));
    endfunction

    function automatic real sampled_noise();
        return noise * $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    // memory A's held current for a pin current, from the pin through the input steering
    function automatic real input_sample(input real pin);
        return cubic(pin, input_c0, input_c1, input_c2, input_c3) + sampled_noise();
    endfunction

    // what each memory holds for a residue that it sampled
    function automatic real stored_a(input real sampled);
        return sampled + cubic(sampled, hold_a_c0, hold_a_c1, hold_a_c2, hold_a_c3) + sampled_noise();
    endfunction

    function automatic real stored_b(input real sampled);
        return sampled + cubic(sampled, hold_b_c0, hold_b_c1, hold_b_c2, hold_b_c3) + sampled_noise();
    endfunction

    // Stage: the held current doubled with its curvature, less the digit sources. The doubler's
    // output also moves with the level of the residue node, which the terms in the residue itself
    // describe; they are small, so a few fixed-point steps settle them.
    function automatic real stage_residue(input real from, input logic lo, input logic hi);
        real linear, value;
        linear = cubic(from, doubler_offset, doubler_gain, doubler_c2, doubler_c3)
                 - (lo ? sub1 : 0.0) - (hi ? sub2 - sub1 : 0.0);
        value = linear;
        for (int i = 0; i < 20; i++) value = linear + value * value * (residue_c2 + value * residue_c3);
        return value;
    endfunction

    always @* held = hold_a ? memory_a : hold_b ? memory_b : 0.0;
    always @* itest = test_en ? held : 0.0;
    always @* residue = stage_residue(held, dig_lo, dig_hi);

    // comparators latch at the clock fall
    initial {dig_lo, dig_hi} = 2'b00;
    always @(negedge clk) begin
        dig_lo <= held > thr_lo;
        dig_hi <= held > thr_hi;
    end

    // A memory opens at the clock rise. This block reads the phases and the held current as they
    // were before the edge, because the controller moves them with nonblocking assignments.
    always @(posedge clk) begin
        if (samp_a) memory_a <= conv0 ? input_sample(iin) : stored_a(residue);
        if (samp_b) memory_b <= stored_b(residue);
    end

endmodule
