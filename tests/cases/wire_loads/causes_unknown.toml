"lock/typical" = "A corner that the configuration does not have."
