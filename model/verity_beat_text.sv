// ----------------------------------------------------------------------------
// verity_beat_text.sv  number and field parsing for the model
// ----------------------------------------------------------------------------
`timescale 1ps / 1fs

package verity_beat_text;

  // Blanks are byte codes because Icarus 13 reads "\r" in a literal as a plain r.
  function automatic bit is_blank(byte c);
    return c == 8'd32 || c == 8'd9 || c == 8'd13 || c == 8'd10;
  endfunction

  function automatic int digits_end(string text, int from);
    int i = from;
    while (i < text.len() && text[i] >= "0" && text[i] <= "9") i++;
    return i;
  endfunction

  // sign, digits, optional point and digits, optional exponent
  // $sscanf("%f") reads "1.2abc" as 1.2, so every value passes here first.
  function automatic bit is_number(string text);
    int i = 0;
    int next;

    if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
    next = digits_end(text, i);
    if (next == i) return 0;
    i = next;

    if (i < text.len() && text[i] == ".") begin
      next = digits_end(text, i + 1);
      if (next == i + 1) return 0;
      i = next;
    end

    if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
      i++;
      if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
      next = digits_end(text, i);
      if (next == i) return 0;
      i = next;
    end

    return i == text.len();
  endfunction

  function automatic real to_real(string text);
    real value = 0.0;
    void'($sscanf(text, "%f", value));
    return value;
  endfunction

  // fields of a line up to its comment, the first two kept
  task automatic split(input string line, output string first, output string second,
                       output int count);
    int i = 0;
    int start;

    first  = "";
    second = "";
    count  = 0;
    while (i < line.len() && line[i] != "#") begin
      if (is_blank(line[i])) begin
        i++;
      end else begin
        start = i;
        while (i < line.len() && line[i] != "#" && !is_blank(line[i])) i++;
        if (count == 0) first = line.substr(start, i - 1);
        if (count == 1) second = line.substr(start, i - 1);
        count++;
      end
    end
  endtask

endpackage
