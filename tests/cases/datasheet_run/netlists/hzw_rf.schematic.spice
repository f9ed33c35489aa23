* hzw_rf
