* broken: uses a setting that does not exist
.tran {{ tuning.no_such_setting }}p 1n
.end
