ideal element-value ladder behind a 1 kohm source, the solver's known answer (writes ladder_ideal.dat)
.include ../../benches/ladder_ideal.inc
viref isrc_s 0 dc 0 ac 1
riref isrc_s isrc 1k
xideal isrc iout ladder_ideal
.control
set num_threads=1
ac dec 100 10 1.2meg
wrdata ladder_ideal.dat vdb(iout)
.endc
.end
