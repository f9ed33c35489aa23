* hzw_core, extracted by Magic
