cd /work/main/out_xq/spec/qdelay/ff_1v70_85C && stdbuf -oL ngspice -b /work/main/out_xq/spec/qdelay/ff_1v70_85C/run.sp
