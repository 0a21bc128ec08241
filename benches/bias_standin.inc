* test
.param foo=1
