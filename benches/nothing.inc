V2 x 0 0.5
