// ONE ROW TO THE IP
task automatic apply(input int step);
    sel_a = table_sel_a[step];
    sign_a = table_sign_a[step];
    rst_a = table_rst_a[step];
    sel_b = table_sel_b[step];
    sign_b = table_sign_b[step];
    rst_b = table_rst_b[step];
endtask
