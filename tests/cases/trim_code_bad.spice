* no code here
.param trim_step=18m
