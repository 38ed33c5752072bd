osdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi
set num_threads=1
