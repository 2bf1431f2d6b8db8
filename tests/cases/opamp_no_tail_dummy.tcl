# opamp with the dummy at the right end of the tail row deleted
select cell dn6
delete
