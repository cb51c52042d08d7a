"lock/slow" = "A cause of a missing figure, written for this test."
