* ecpadwear HBT cell load alone, {{cell}} at {{corner}}
.lib cornerRES.lib {{res}}
.temp {{temperature}}
.options {{options}}

* the conducting HBT's collector current through its load alone
iload 0 top 0
xload top 0 0 {{load}}

.save top
.end
