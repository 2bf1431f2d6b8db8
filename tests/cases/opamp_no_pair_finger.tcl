# opamp with the first finger of m1 deleted
select cell m1_0
delete
