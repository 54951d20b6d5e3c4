// =============================================================================
// model_text.sv  line and number parsing for model input files
// =============================================================================

`timescale 1ns / 1ps

package model_text;

    // Tab, line feed and carriage return by code, since Icarus reads no "\r"
    function automatic bit is_space(byte character);
        return character == " " || character == 8'd9 || character == 8'd10 || character == 8'd13;
    endfunction

    function automatic bit is_digit(byte character);
        return character >= "0" && character <= "9";
    endfunction

    // Text ahead of a comment
    function automatic string content(string line);
        for (int i = 0; i < line.len(); i++)
            if (line[i] == "#") return line.substr(0, i - 1);
        return line;
    endfunction

    // Whitespace-separated fields
    function automatic int field_count(string line);
        int count = 0;
        for (int i = 0; i < line.len(); i++)
            if (!is_space(line[i]) && (i == 0 || is_space(line[i - 1]))) count++;
        return count;
    endfunction

    function automatic string field(string line, int number);
        int count = -1;
        int first = 0;
        for (int i = 0; i < line.len(); i++) begin
            if (!is_space(line[i]) && (i == 0 || is_space(line[i - 1]))) begin
                count++;
                first = i;
            end
            if (count == number && !is_space(line[i]) && (i + 1 == line.len() || is_space(line[i + 1])))
                return line.substr(first, i);
        end
        return "";
    endfunction

    // Decimal number with optional sign, point and exponent, nothing else
    function automatic bit is_number(string text);
        int i = 0;
        int digits = 0;
        if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
        while (i < text.len() && is_digit(text[i])) begin
            i++;
            digits++;
        end
        if (i < text.len() && text[i] == ".") begin
            i++;
            while (i < text.len() && is_digit(text[i])) begin
                i++;
                digits++;
            end
        end
        if (digits == 0) return 0;
        if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
            i++;
            if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
            digits = 0;
            while (i < text.len() && is_digit(text[i])) begin
                i++;
                digits++;
            end
            if (digits == 0) return 0;
        end
        return i == text.len();
    endfunction

    // Finite value of a number that is_number accepted
    function automatic bit is_finite(real value);
        return value - value == 0.0;
    endfunction

endpackage
