// Block-run parameters into the model, shared by its benches

// parameters: one "name index value" per line, index 0 for scalars
task automatic read_parameters(input string path);
    int fd, index, count;
    string name;
    real value;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "cannot open %s", path);
    while ($fscanf(fd, "%s %d %f", name, index, value) == 3) begin
        count++;
        case (name)
            "level":      dut.level[index] = value;
            "f_pd":       dut.f_pd[index] = value;
            "f_law":      dut.f_law[index] = value;
            "to_filter":  dut.to_filter[index] = value;
            "to_output":  dut.to_output[index] = value;
            "carrier_output": dut.carrier_output[index] = value;
            "i_n1":       dut.i_n1[index] = value;
            "v_n1":       dut.v_n1[index] = value;
            "n_ut":       dut.n_ut[index] = value;
            "r_out":      dut.r_out[index] = value;
            "g_buffer":   dut.g_buffer[index] = value;
            "f_buffer":   dut.f_buffer[index] = value;
            "g_servo":    dut.g_servo[index] = value;
            "f_servo":    dut.f_servo[index] = value;
            "c_filter":   dut.c_filter = value;
            "c_out":      dut.c_out = value;
            "v_dd":       dut.v_dd = value;
            default:      $fatal(1, "unknown parameter %s", name);
        endcase
    end
    $fclose(fd);
    if (count != 14 * dut.LEVELS + 3) $fatal(1, "%0d parameters read from %s", count, path);
endtask
