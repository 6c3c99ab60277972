# A -1 dBFS tone centred on code 0 passes code +7, so the modulator must report overload.
plusargs         = ["+centre=0", "+level_dbfs=-1", "+cycles=33", "+length=65536"]
least_overloads  = 1
