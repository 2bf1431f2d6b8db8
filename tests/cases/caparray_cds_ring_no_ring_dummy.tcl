# caparray_cds_ring with the ring dummy at row 6, column 0 deleted
select cell u_6_0
delete
