cell = "sa_cross"
kind = "extracted"
