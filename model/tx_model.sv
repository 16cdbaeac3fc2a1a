// ----------------------------------------------------------------------------
// tx_model.sv  Real-number model of the transmit lane
// ----------------------------------------------------------------------------
`timescale 1ps/1fs

module tx_model (
    output logic        ck_logic,
    input  logic [23:0] d,
    input  logic [1:0]  psel,
    input  logic [6:0]  dcc0,
    input  logic [6:0]  dcc1,
    input  logic [6:0]  dcc2,
    input  logic [6:0]  dcc3,
    input  logic        cmp_clk,
    input  logic        chop,
    output logic [3:0]  cmp,
    // Testbench only, the lane has no such pin. The bench raises it once the
    // logic is out of reset, and from then on any unknown input stops the run.
    input  logic        checks_on
);

    // ---------------------------------------------------------------- constants
    localparam real PERIOD          = 500e-12;
    localparam real UI              = 125e-12;
    localparam real CK_LOGIC_DELAY  = 20.0;     // ps after ck0, inside the first UI
    localparam int  FILL_CODE       = 16;
    localparam int  RESET_CODE      = 64;       // the logic's corrector code out of reset
    localparam int  KEYS            = 15;
    localparam int  MAX_STEP_POINTS = 100000;
    localparam int  MAX_STEPS       = 4096;
    localparam real SAME_TIME       = 0.5e-15;  // window edges closer than this merge
    localparam real WINDOW_NARROW   = 0.5;      // UI, counted below this
    localparam real WINDOW_MAX      = 1.5;      // UI

    // v_near is exact at every window edge and v_far at every line of the
    // wave file. Without the wave file v_far is not kept, because its sum
    // would cost more than the rest of a bring-up run. A bench that samples
    // the far end elsewhere calls far_end() or near_end(), or sums the steps
    // that +model_steps=FILE lists.
    real v_near;
    real v_far;

    // ---------------------------------------------------------------- parameters
    real vdd;
    real input_duty [4];
    real dcc_added_high [128];
    real sense_tau;
    real cmp_trip [2][4];
    real dac_level [32];
    real dac_tau;
    real step_dt;
    real step_response [MAX_STEP_POINTS];
    real step_slope    [MAX_STEP_POINTS];
    int  step_points;
    real ripple_amp;
    real ripple_freq;
    real ripple_kt_open;
    real ripple_kt_close;
    real ripple_ki;

    string params_file;
    bit    ready   = 0;
    bit    started = 0;

    // ---------------------------------------------------------------- file reading
    function automatic string key_name(input int index);
        case (index)
            0:  return "vdd";
            1:  return "input_duty";
            2:  return "dcc_added_high";
            3:  return "sense_tau";
            4:  return "cmp_trip0";
            5:  return "cmp_trip1";
            6:  return "dac_level";
            7:  return "dac_tau";
            8:  return "step_dt";
            9:  return "step";
            10: return "ripple_amp";
            11: return "ripple_freq";
            12: return "ripple_kt_open";
            13: return "ripple_kt_close";
            default: return "ripple_ki";
        endcase
    endfunction

    // value count of each key, 0 for the step response of any length
    function automatic int key_count(input int index);
        case (index)
            1, 4, 5: return 4;
            2:       return 128;
            6:       return 32;
            9:       return 0;
            default: return 1;
        endcase
    endfunction

    function automatic int key_index(input string key);
        for (int index = 0; index < KEYS; index++)
            if (key == key_name(index))
                return index;
        return -1;
    endfunction

    function automatic bit is_finite(input real value);
        return value == value && value <= 1.0e308 && value >= -1.0e308;
    endfunction

    localparam int TAB     = 9;
    localparam int NEWLINE = 10;
    localparam int RETURN  = 13;
    localparam int SPACE   = 32;
    localparam int HASH    = 35;

    bit    key_seen [KEYS];
    string line_key;
    int    line_number;
    int    key_line;
    real   line_values [$];

    task automatic parameter_error(input string message);
        $fatal(1, "tx_model: parameter file %s: %s", params_file, message);
    endtask

    // A value ends at white space or at '#'. comment is set when a comment
    // follows the token directly.
    task automatic take_token(input string token, output bit comment);
        real   value;
        string rest;

        if (line_key == "") begin
            for (int position = 0; position < token.len(); position++)
                if (int'(token[position]) == HASH) begin
                    line_key = token.substr(0, position - 1);
                    key_line = line_number;
                    comment  = 1;
                    return;
                end
            line_key = token;
            key_line = line_number;
            comment  = 0;
            return;
        end

        // Simulators differ in what $sscanf returns at the end of the text,
        // so the number and the text after it are read separately.
        rest = "";
        if ($sscanf(token, "%f", value) != 1
            || ($sscanf(token, "%f%s", value, rest) == 2 && int'(rest[0]) != HASH)
            || !is_finite(value))
            parameter_error($sformatf("line %0d, value '%s' of key '%s' is not a finite number",
                                      line_number, token, line_key));
        line_values.push_back(value);
        comment = rest != "";
    endtask

    task automatic store_line;
        int index;
        int count;

        index = key_index(line_key);
        if (index < 0)
            parameter_error($sformatf("line %0d, unknown key '%s'", key_line, line_key));
        if (key_seen[index])
            parameter_error($sformatf("line %0d, key '%s' is given twice", key_line, line_key));
        key_seen[index] = 1;

        count = key_count(index);
        if (count > 0 && line_values.size() != count)
            parameter_error($sformatf("line %0d, key '%s' has %0d values, %0d expected",
                                      key_line, line_key, line_values.size(), count));
        if (count == 0 && (line_values.size() < 2 || line_values.size() > MAX_STEP_POINTS))
            parameter_error($sformatf("line %0d, key '%s' has %0d values, 2 to %0d expected",
                                      key_line, line_key, line_values.size(), MAX_STEP_POINTS));

        case (index)
            0:  vdd = line_values[0];
            1:  for (int k = 0; k < 4; k++) input_duty[k] = line_values[k];
            2:  for (int k = 0; k < 128; k++) dcc_added_high[k] = line_values[k];
            3:  sense_tau = line_values[0];
            4:  for (int k = 0; k < 4; k++) cmp_trip[0][k] = line_values[k];
            5:  for (int k = 0; k < 4; k++) cmp_trip[1][k] = line_values[k];
            6:  for (int k = 0; k < 32; k++) dac_level[k] = line_values[k];
            7:  dac_tau = line_values[0];
            8:  step_dt = line_values[0];
            9:  begin
                    step_points = line_values.size();
                    for (int k = 0; k < step_points; k++)
                        step_response[k] = line_values[k];
                end
            10: ripple_amp = line_values[0];
            11: ripple_freq = line_values[0];
            12: ripple_kt_open = line_values[0];
            13: ripple_kt_close = line_values[0];
            default: ripple_ki = line_values[0];
        endcase
    endtask

    task automatic end_line;
        if (line_key != "")
            store_line();
        line_key = "";
        line_values.delete();
    endtask

    task automatic read_parameters;
        int    file;
        int    character;
        string token;
        bit    comment;

        if (!$value$plusargs("model_params=%s", params_file))
            $fatal(1, "tx_model: no parameter file, give +model_params=FILE");
        file = $fopen(params_file, "r");
        if (file == 0)
            $fatal(1, "tx_model: cannot open parameter file %s", params_file);

        // One key a line, then its values, and '#' to the end of the line is
        // a comment. Tokens come from $fscanf, because reading a long step
        // line a character at a time takes seconds in Icarus. Between tokens
        // the white space is read here to find the line ends.
        line_number = 1;
        line_key    = "";
        comment     = 0;
        forever begin
            character = $fgetc(file);
            if (character == -1) begin
                end_line();
                break;
            end else if (character == NEWLINE) begin
                end_line();
                comment = 0;
                line_number++;
            end else if (comment || character == SPACE || character == TAB || character == RETURN) begin
                // white space or the rest of a comment
            end else if (character == HASH) begin
                comment = 1;
            end else begin
                character = $ungetc(character, file);
                if ($fscanf(file, "%s", token) != 1)
                    parameter_error($sformatf("line %0d cannot be read", line_number));
                take_token(token, comment);
            end
        end
        $fclose(file);

        for (int index = 0; index < KEYS; index++)
            if (!key_seen[index])
                parameter_error($sformatf("key '%s' is missing", key_name(index)));
    endtask

    // ---------------------------------------------------------------- parameter checks
    task automatic check_parameters;
        if (!(vdd > 0.0))
            parameter_error($sformatf("vdd %g is not positive", vdd));
        for (int k = 0; k < 4; k++)
            if (!(input_duty[k] > 0.0 && input_duty[k] < 1.0))
                parameter_error($sformatf("input_duty of phase %0d is %g, outside 0 to 1",
                                          k, input_duty[k]));
        if (dcc_added_high[0] != 0.0)
            parameter_error($sformatf("dcc_added_high of code 0 is %g, not 0", dcc_added_high[0]));
        for (int code = 1; code < 128; code++)
            if (dcc_added_high[code] < dcc_added_high[code - 1])
                parameter_error($sformatf("dcc_added_high is not monotonic, code %0d gives %g s and code %0d gives %g s",
                                          code - 1, dcc_added_high[code - 1], code, dcc_added_high[code]));
        if (!(sense_tau > 0.0))
            parameter_error($sformatf("sense_tau %g is not positive", sense_tau));
        if (!(dac_tau > 0.0))
            parameter_error($sformatf("dac_tau %g is not positive", dac_tau));
        if (!(step_dt > 0.0))
            parameter_error($sformatf("step_dt %g is not positive", step_dt));
        if (ripple_amp < 0.0)
            parameter_error($sformatf("ripple_amp %g is negative", ripple_amp));
        if (ripple_freq < 0.0)
            parameter_error($sformatf("ripple_freq %g is negative", ripple_freq));

        // Each edge shift must stay under half a UI, because the window of a
        // slot is planned one UI ahead of its nominal opening.
        if (ripple_amp * (ripple_kt_open < 0.0 ? -ripple_kt_open : ripple_kt_open) >= UI / 2)
            parameter_error($sformatf("ripple_amp * ripple_kt_open = %g s, at least half a UI",
                                      ripple_amp * ripple_kt_open));
        if (ripple_amp * (ripple_kt_close < 0.0 ? -ripple_kt_close : ripple_kt_close) >= UI / 2)
            parameter_error($sformatf("ripple_amp * ripple_kt_close = %g s, at least half a UI",
                                      ripple_amp * ripple_kt_close));
    endtask

    // ---------------------------------------------------------------- lookups
    function automatic real level_of(input int code);
        if (code < 0 || code > 31)
            $fatal(1, "tx_model: DAC code %0d outside 0..31 at %.3f ps", code, $realtime);
        return dac_level[code];
    endfunction

    function automatic real added_high_of(input int code);
        if (code < 0 || code > 127)
            $fatal(1, "tx_model: corrector code %0d outside 0..127 at %.3f ps", code, $realtime);
        return dcc_added_high[code];
    endfunction

    function automatic int corrector_code(input int phase);
        logic [6:0] code;
        case (phase)
            0:       code = dcc0;
            1:       code = dcc1;
            2:       code = dcc2;
            default: code = dcc3;
        endcase
        return !started || $isunknown(code) ? RESET_CODE : int'(code);
    endfunction

    function automatic real duty_of(input int phase);
        return input_duty[phase] + added_high_of(corrector_code(phase)) / PERIOD;
    endfunction

    function automatic real now_s();
        return $realtime * 1e-12;
    endfunction

    // ---------------------------------------------------------------- supply ripple
    function automatic real ripple(input real time_s);
        return ripple_amp * $sin(2.0 * 3.14159265358979323846 * ripple_freq * time_s);
    endfunction

    function automatic real opening_shift(input real time_s);
        return ripple_kt_open * ripple(time_s);
    endfunction

    function automatic real closing_shift(input real time_s);
        return ripple_kt_close * ripple(time_s);
    endfunction

    function automatic real level_scale(input real time_s);
        return 1.0 + ripple_ki * ripple(time_s);
    endfunction

    // ---------------------------------------------------------------- input checks
    task automatic check_inputs;
        // unknown only while the bench's own start-up runs at time zero
        if ($isunknown(checks_on)) begin
            if ($realtime > 0)
                $fatal(1, "tx_model: checks_on is unknown at %.3f ps, the bench must drive it", $realtime);
            return;
        end
        if (checks_on !== 1'b1)
            return;
        if ($isunknown(d))        $fatal(1, "tx_model: d = %b is unknown at %.3f ps", d, $realtime);
        if ($isunknown(psel))     $fatal(1, "tx_model: psel = %b is unknown at %.3f ps", psel, $realtime);
        if ($isunknown(dcc0))     $fatal(1, "tx_model: dcc0 = %b is unknown at %.3f ps", dcc0, $realtime);
        if ($isunknown(dcc1))     $fatal(1, "tx_model: dcc1 = %b is unknown at %.3f ps", dcc1, $realtime);
        if ($isunknown(dcc2))     $fatal(1, "tx_model: dcc2 = %b is unknown at %.3f ps", dcc2, $realtime);
        if ($isunknown(dcc3))     $fatal(1, "tx_model: dcc3 = %b is unknown at %.3f ps", dcc3, $realtime);
        if ($isunknown(cmp_clk))  $fatal(1, "tx_model: cmp_clk is unknown at %.3f ps", $realtime);
        if ($isunknown(chop))     $fatal(1, "tx_model: chop is unknown at %.3f ps", $realtime);
    endtask

    always @(d or psel or dcc0 or dcc1 or dcc2 or dcc3 or cmp_clk or chop or checks_on)
        if (ready)
            check_inputs();

    // ---------------------------------------------------------------- logic clock
    // ck0 rises at n*PERIOD and ck_logic CK_LOGIC_DELAY later, so the logic's
    // zero-delay outputs never change on a phase edge where the first retime samples.
    initial begin
        ck_logic = 1'b0;
        #(CK_LOGIC_DELAY);
        forever begin
            ck_logic = 1'b1;
            #250;
            ck_logic = 1'b0;
            #250;
        end
    end

    // ---------------------------------------------------------------- retimers
    int lane_code [4][4];    // [lane][frame mod 4]

    // Lane i of a word sampled in frame n leaves in frame n + 1 - a(i).
    function automatic int advance(input int lane, input int phase_select);
        return $rtoi($floor((lane + 2 - phase_select - 0.5) / 4.0));
    endfunction

    function automatic int slice_code(input logic [23:0] bits, input int lane);
        int unary;
        int code;

        code  = bits[lane] + 2 * bits[4 + lane] + 4 * bits[8 + lane];
        unary = {bits[12 + lane], bits[16 + lane], bits[20 + lane]} == 3'b000 ? 0
              : {bits[12 + lane], bits[16 + lane], bits[20 + lane]} == 3'b100 ? 1
              : {bits[12 + lane], bits[16 + lane], bits[20 + lane]} == 3'b110 ? 2
              : {bits[12 + lane], bits[16 + lane], bits[20 + lane]} == 3'b111 ? 3 : -1;
        if (unary < 0)
            $fatal(1, "tx_model: lane %0d unary bits (slices 3, 4, 5) = %b%b%b are not a thermometer code at %.3f ps",
                   lane, bits[12 + lane], bits[16 + lane], bits[20 + lane], $realtime);
        code += 8 * unary;
        if (code < 0 || code > 31)
            $fatal(1, "tx_model: lane %0d code %0d outside 0..31 at %.3f ps", lane, code, $realtime);
        return code;
    endfunction

    // First retime on phase psel. A word with unknown bits, as before the
    // logic leaves reset, is taken as the fill code.
    task automatic sample_data(input int frame);
        int phase_select;

        phase_select = $isunknown(psel) ? 0 : int'(psel);
        for (int lane = 0; lane < 4; lane++)
            lane_code[lane][(frame + 1 - advance(lane, phase_select)) % 4] =
                $isunknown(d) ? FILL_CODE : slice_code(d, lane);
    endtask

    // ---------------------------------------------------------------- channel steps
    // Each change of the DAC's target level is one step (time, size). A step
    // older than the step response is folded into settled_far, so a far-end
    // evaluation costs one term for each step still moving. The near end is
    // one pole, kept as its value at the last step and the target since.
    real step_time [MAX_STEPS];
    real step_size [MAX_STEPS];
    int  step_capacity;
    int  step_first = 0;
    int  step_count = 0;
    real step_age;
    real step_rate;
    real step_final;
    int  step_last;
    real settled_far;
    real near_anchor;
    real near_anchor_time;
    real near_target;

    // The step response is interpolated inline, because a function call for
    // each step costs more than the interpolation in Icarus.
    function automatic real far_at(input real time_s);
        real total;
        real position;
        int  slot;
        int  index;

        total = settled_far;
        slot  = step_first;
        for (int k = 0; k < step_count; k++) begin
            position = (time_s - step_time[slot]) * step_rate;
            if (position >= step_last)
                total += step_size[slot] * step_final;
            else if (position > 0.0) begin
                index  = $rtoi(position);
                total += step_size[slot] * (step_response[index] + (position - index) * step_slope[index]);
            end
            slot++;
            if (slot == step_capacity)
                slot = 0;
        end
        return total;
    endfunction

    function automatic real near_at(input real time_s);
        return near_target + (near_anchor - near_target) * $exp(-(time_s - near_anchor_time) / dac_tau);
    endfunction

    function automatic real far_end();
        return far_at(now_s());
    endfunction

    function automatic real near_end();
        return near_at(now_s());
    endfunction

    // steps file: the initial level, then time and size of every step
    int steps_file = 0;

    task automatic push_step(input real time_s, input real size);
        if (steps_file != 0)
            $fdisplay(steps_file, "%.17e %.17e", time_s, size);
        while (step_count > 0 && time_s - step_time[step_first] > step_age) begin
            settled_far += step_size[step_first] * step_final;
            step_first   = step_first + 1 == step_capacity ? 0 : step_first + 1;
            step_count--;
        end
        if (step_count == step_capacity)
            $fatal(1, "tx_model: %0d channel steps pending at %.3f ps", step_count, $realtime);
        step_time[(step_first + step_count) % step_capacity] = time_s;
        step_size[(step_first + step_count) % step_capacity] = size;
        step_count++;

        near_anchor      = near_at(time_s);
        near_anchor_time = time_s;
        near_target     += size;
    endtask

    // ---------------------------------------------------------------- windows
    // A window of lane i opens at its slot's start and closes D(i+3)*PERIOD - UI
    // later, and the ripple moves each edge by its own sensitivity at that
    // edge's nominal time. While two windows overlap the tail current splits
    // between them, and with none open the pads sit at vdd.
    localparam int MAX_EDGES = 16;

    real edge_time  [MAX_EDGES];
    int  edge_lane  [MAX_EDGES];
    bit  edge_opens [MAX_EDGES];
    real edge_level [MAX_EDGES];
    int  edge_count = 0;

    bit  window_open  [4];
    real window_level [4];
    real target_level;

    task automatic add_edge(input real time_s, input int lane, input bit opens, input real level);
        int position;

        if (edge_count == MAX_EDGES)
            $fatal(1, "tx_model: window edge queue full at %.3f ps", $realtime);
        position = edge_count;
        while (position > 0 && edge_time[position - 1] > time_s) begin
            edge_time[position]  = edge_time[position - 1];
            edge_lane[position]  = edge_lane[position - 1];
            edge_opens[position] = edge_opens[position - 1];
            edge_level[position] = edge_level[position - 1];
            position--;
        end
        edge_time[position]  = time_s;
        edge_lane[position]  = lane;
        edge_opens[position] = opens;
        edge_level[position] = level;
        edge_count++;
    endtask

    // Corrector code 0 gives 0.42 to 0.50 UI at the corners, which the lane
    // carries, so a window under half a UI is only counted. A window of no
    // length closes at or before its opening, which the edge list cannot order.
    int  narrow_windows  = 0;
    real shortest_window = WINDOW_MAX * UI;

    function automatic real window_width(input int lane);
        return duty_of((lane + 3) % 4) * PERIOD - UI;
    endfunction

    task automatic check_window(input int lane, input real width);
        if (!(width > 0.0) || width > WINDOW_MAX * UI)
            $fatal(1, "tx_model: window of lane %0d is %.2f ps (%.3f UI), outside 0 to %.2f UI at %.3f ps",
                   lane, width * 1e12, width / UI, WINDOW_MAX, $realtime);
        if (width < WINDOW_NARROW * UI) begin
            if (narrow_windows == 0)
                $display("tx_model: window of lane %0d is %.2f ps (%.3f UI), the first under %.2f UI, at %.3f ps",
                         lane, width * 1e12, width / UI, WINDOW_NARROW, $realtime);
            narrow_windows++;
        end
        if (width < shortest_window)
            shortest_window = width;
    endtask

    // window of slot k, lane k mod 4 of frame k / 4
    task automatic plan_slot(input longint slot);
        int  lane;
        int  code;
        real opening;
        real closing;

        lane    = int'(slot % 4);
        code    = lane_code[lane][int'((slot / 4) % 4)];
        opening = slot * UI + opening_shift(slot * UI);
        closing = slot * UI + window_width(lane);
        closing = closing + closing_shift(closing);
        if (opening < now_s())
            opening = now_s();
        check_window(lane, closing - opening);
        add_edge(opening, lane, 1, level_of(code) * level_scale(opening));
        add_edge(closing, lane, 0, 0.0);
    endtask

    function automatic real open_level();
        real total = 0.0;
        int  count = 0;
        for (int lane = 0; lane < 4; lane++)
            if (window_open[lane]) begin
                total += window_level[lane];
                count++;
            end
        return count == 0 ? 0.0 : total / count;
    endfunction

    task automatic apply_edges(input real time_s);
        real level;
        real first;

        first = edge_time[0];
        while (edge_count > 0 && edge_time[0] <= time_s + SAME_TIME) begin
            window_open[edge_lane[0]]  = edge_opens[0];
            window_level[edge_lane[0]] = edge_level[0];
            for (int k = 1; k < edge_count; k++) begin
                edge_time[k - 1]  = edge_time[k];
                edge_lane[k - 1]  = edge_lane[k];
                edge_opens[k - 1] = edge_opens[k];
                edge_level[k - 1] = edge_level[k];
            end
            edge_count--;
        end
        level = open_level();
        if (level != target_level)
            push_step(first, level - target_level);
        target_level = level;
        v_near       = near_at(time_s);
    endtask

    // ---------------------------------------------------------------- duty sense
    // Each phase's difference of averages follows (2*D - 1)*vdd through two
    // equal poles. It is advanced exactly over each interval of constant code.
    real sense_pole  [4];
    real sense_diff  [4];
    real sense_input [4];
    real sense_time  [4];

    task automatic advance_sense(input int phase, input real time_s);
        real ratio;
        real decay;
        real input_value;

        ratio       = (time_s - sense_time[phase]) / sense_tau;
        decay       = $exp(-ratio);
        input_value = sense_input[phase];
        sense_diff[phase]  = input_value + (sense_diff[phase] - input_value) * decay
                           + (sense_pole[phase] - input_value) * ratio * decay;
        sense_pole[phase] = input_value + (sense_pole[phase] - input_value) * decay;
        sense_time[phase]  = time_s;
    endtask

    always @(dcc0 or dcc1 or dcc2 or dcc3)
        if (ready)
            for (int phase = 0; phase < 4; phase++) begin
                advance_sense(phase, now_s());
                sense_input[phase] = (2.0 * duty_of(phase) - 1.0) * vdd;
            end

    // ---------------------------------------------------------------- comparator
    always @(posedge cmp_clk)
        if (ready) begin
            bit         chopped;
            logic [3:0] decision;

            chopped = chop === 1'b1;
            for (int phase = 0; phase < 4; phase++) begin
                advance_sense(phase, now_s());
                decision[phase] = (sense_diff[phase] > cmp_trip[chopped][phase]) ^ chopped;
            end
            cmp <= decision;
        end

    // ---------------------------------------------------------------- start and run
    longint tick;

    initial begin
        real   next_time;
        real   initial_level;
        real   first_closing;
        string steps_name;

        cmp = 4'b0000;
        v_near = 0.0;
        v_far  = 0.0;
        read_parameters();
        check_parameters();

        // Start-up takes the logic's reset code and the fill code whatever the
        // bench drives at time zero, so the order of the time-zero processes
        // cannot change a result. The live codes take over from slot 2.
        started = 0;
        for (int phase = 0; phase < 4; phase++) begin
            sense_input[phase] = (2.0 * duty_of(phase) - 1.0) * vdd;
            sense_pole[phase] = sense_input[phase];
            sense_diff[phase]  = sense_input[phase];
            sense_time[phase]  = 0.0;
        end

        // every lane holds the fill code, settled, with lane 3 still open
        for (int lane = 0; lane < 4; lane++)
            for (int frame = 0; frame < 4; frame++)
                lane_code[lane][frame] = FILL_CODE;
        step_last        = step_points - 1;
        step_final       = step_response[step_last];
        for (int k = 0; k < step_last; k++)
            step_slope[k] = step_response[k + 1] - step_response[k];
        step_rate        = 1.0 / step_dt;
        step_age         = step_points * step_dt;
        step_capacity    = 2 * $rtoi($ceil(step_age / UI)) + 16;
        if (step_capacity > MAX_STEPS)
            parameter_error($sformatf("the step response lasts %g s, longer than the model keeps", step_age));
        initial_level    = level_of(FILL_CODE);
        if ($value$plusargs("model_steps=%s", steps_name)) begin
            steps_file = $fopen(steps_name, "w");
            if (steps_file == 0)
                $fatal(1, "tx_model: cannot write steps file %s", steps_name);
            $fdisplay(steps_file, "initial_level %.17e", initial_level);
        end
        target_level     = initial_level;
        settled_far      = initial_level * step_final;
        near_anchor      = initial_level;
        near_anchor_time = 0.0;
        near_target      = initial_level;
        window_open[3]   = 1;
        window_level[3]  = initial_level;
        check_window(3, window_width(3));
        first_closing    = window_width(3) - UI;
        first_closing    = first_closing + closing_shift(first_closing);
        add_edge(first_closing > 0.0 ? first_closing : 0.0, 3, 0, 0.0);
        plan_slot(0);
        plan_slot(1);

        started = 1;
        for (int phase = 0; phase < 4; phase++)
            sense_input[phase] = (2.0 * duty_of(phase) - 1.0) * vdd;
        v_far  = far_at(0.0);
        v_near = near_at(0.0);
        ready  = 1;
        check_inputs();

        // Window edges are handled as they fall due. Slot k + 1 is planned at
        // the tick of slot k, after the first retime has sampled there.
        tick = 1;
        forever begin
            next_time = tick * UI;
            if (edge_count > 0 && edge_time[0] < next_time - SAME_TIME)
                next_time = edge_time[0];
            #((next_time - now_s()) * 1e12);

            if (edge_count > 0 && edge_time[0] <= next_time + SAME_TIME)
                apply_edges(next_time);
            if (next_time >= tick * UI - SAME_TIME) begin
                check_inputs();
                if (int'(tick % 4) == ($isunknown(psel) ? 0 : int'(psel)))
                    sample_data(int'(tick / 4));
                plan_slot(tick + 1);
                tick++;
            end
        end
    end

    // ---------------------------------------------------------------- wave file
    int wave_file = 0;

    initial begin
        string  wave_name;
        real    wave_start;
        real    wave_stop;
        int     spacing;
        longint point;

        if ($value$plusargs("model_wave=%s", wave_name)) begin
            wave_start = 0.0;
            wave_stop  = -1.0;
            if ($value$plusargs("model_wave_start=%f", wave_start) && !is_finite(wave_start))
                $fatal(1, "tx_model: +model_wave_start is not a finite number");
            if ($value$plusargs("model_wave_stop=%f", wave_stop) && !is_finite(wave_stop))
                $fatal(1, "tx_model: +model_wave_stop is not a finite number");
            spacing = 1;
            if ($value$plusargs("model_wave_step_ps=%d", spacing) && spacing < 1)
                $fatal(1, "tx_model: +model_wave_step_ps is not a whole number of picoseconds from 1");
            wave_file = $fopen(wave_name, "w");
            if (wave_file == 0)
                $fatal(1, "tx_model: cannot write wave file %s", wave_name);
            $fdisplay(wave_file, "time_s v_far v_near");

            wait (ready);
            point = wave_start > 0.0 ? longint'($ceil(wave_start * 1e12 / spacing - 1e-6)) : 0;
            forever begin
                #(point * spacing * 1.0 - $realtime);
                if (wave_stop >= 0.0 && point * spacing * 1e-12 > wave_stop + 1e-18)
                    break;
                v_far  = far_at(point * spacing * 1e-12);
                v_near = near_at(point * spacing * 1e-12);
                $fdisplay(wave_file, "%.12e %.9e %.9e", point * spacing * 1e-12, v_far, v_near);
                point++;
            end
            $fclose(wave_file);
            wave_file = 0;
        end
    end

    // ---------------------------------------------------------------- figures
    final begin
        if (wave_file != 0)
            $fclose(wave_file);
        if (steps_file != 0)
            $fclose(steps_file);
        $display("model_narrow_windows = %0d", narrow_windows);
        $display("model_shortest_window_ui = %.4f", shortest_window / UI);
    end

endmodule
