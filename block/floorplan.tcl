initialize_floorplan -site cecasc \
    -die_area {0 0 34.56 33.30} \
    -core_area {2.88 3.33 31.68 29.97}
