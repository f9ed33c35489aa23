* hzw_bias
