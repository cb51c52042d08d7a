"lock/tt" = "A cause written for this test."
