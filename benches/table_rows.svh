// STORED TABLE
// Rows as table::format_rows writes them: step, sel_a, sign_a, rst_a, sel_b, sign_b, rst_b.
logic [15:0] table_sel_a [$], table_sel_b [$];
logic        table_sign_a [$], table_rst_a [$], table_sign_b [$], table_rst_b [$];

task automatic load_table(input string table_path);
    int    channel, status, step, count;
    string line;
    logic [15:0] selects_a, selects_b;
    logic  sign_in_a, reset_in_a, sign_in_b, reset_in_b;

    channel = $fopen(table_path, "r");
    if (channel == 0)
        $fatal(1, "cannot open %s", table_path);
    count = 0;
    while ($fgets(line, channel) != 0) begin
        if (line.len() < 2 || line.substr(0, 0) == "#")
            continue;
        status = $sscanf(line, "%d %h %d %d %h %d %d", step, selects_a, sign_in_a, reset_in_a,
            selects_b, sign_in_b, reset_in_b);
        if (status != 7 || step != count ||
            ^{selects_a, sign_in_a, reset_in_a, selects_b, sign_in_b, reset_in_b} === 1'bx)
            $fatal(1, "%s: unreadable row after step %0d: %s", table_path, count - 1, line);
        table_sel_a.push_back(selects_a);
        table_sign_a.push_back(sign_in_a);
        table_rst_a.push_back(reset_in_a);
        table_sel_b.push_back(selects_b);
        table_sign_b.push_back(sign_in_b);
        table_rst_b.push_back(reset_in_b);
        count++;
    end
    $fclose(channel);
    if (count == 0)
        $fatal(1, "%s holds no row", table_path);
endtask
