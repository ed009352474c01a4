* Decoder output drive for benches without the decoder

.subckt pvs_drive sign_i ci5 ci4 ci3 ci2 ci1 ci0 sign_q cq5 cq4 cq3 cq2 cq1 cq0 sign code

* Both branches follow one sign and one code level, about a standard cell's output resistance
rsi sign sign_i 500
rsq sign sign_q 500
rci5 code ci5 500
rci4 code ci4 500
rci3 code ci3 500
rci2 code ci2 500
rci1 code ci1 500
rci0 code ci0 500
rcq5 code cq5 500
rcq4 code cq4 500
rcq3 code cq3 500
rcq2 code cq2 500
rcq1 code cq1 500
rcq0 code cq0 500

.ends pvs_drive
