* trim code of a test part
.param trim_code=11
