# How far the Liberty moved with issue 12

Written by `python -m etchsizer.char.libdiff OLD NEW` from the Liberty files before issue 12 (commit 108bfc1) and after it (each capacitance counted once in the RC extraction, `signoff/magic.py: count_capacitance_once`; internal energy by a converged window, `char/engine.py`). Figures: new / old.

## tt_025C_1v80

new / old, etchsizer__tt_025C_1v80.lib (each figure at the tables' middle input transition; delay and energy: the largest over the cell's arcs; capacitance: the mean over its inputs)

| cell | pin capacitance | delay, smallest load | delay, largest load | internal energy, smallest load | internal energy, largest load |
|---|---|---|---|---|---|
| es_and2_1 | 0.865 | 0.902 | 0.989 | 0.835 | 1.003 |
| es_and2_d3l_1 | 0.901 | 0.887 | 0.972 | 0.856 | 0.996 |
| es_aog_d3l_1 | 0.878 | 0.869 | 0.957 | 0.854 | 0.996 |
| es_aog_dom_1 | 0.885 | 0.865 | 0.956 | 0.851 | 0.992 |
| es_buf_1 | 0.895 | 0.930 | 0.993 | 0.873 | 1.003 |
| es_buf_2 | 0.902 | 0.938 | 0.994 | 0.887 | 1.005 |
| es_ctlif_1 | 0.904 | 0.896 | 0.956 | 0.829 | 0.991 |
| es_ctlif_2 | 0.916 | 0.903 | 0.942 | 0.846 | 0.983 |
| es_fill_1 | - | - | - | - | - |
| es_fill_2 | - | - | - | - | - |
| es_fill_4 | - | - | - | - | - |
| es_fill_8 | - | - | - | - | - |
| es_hsinv_1 | 0.911 | 0.929 | 0.998 | 0.922 | 1.003 |
| es_inv_1 | 0.910 | 0.942 | 0.999 | 0.914 | 1.005 |
| es_inv_2 | 0.924 | 0.930 | 0.999 | 0.918 | 1.006 |
| es_mux2_1 | 0.870 | 0.812 | 0.973 | 0.904 | 0.996 |
| es_nand2_1 | 0.893 | 0.934 | 0.997 | 0.894 | 1.003 |
| es_nor2_1 | 0.894 | 0.920 | 0.997 | 0.870 | 1.003 |
| es_or2_1 | 0.873 | 0.883 | 0.992 | 0.829 | 1.004 |
| es_or2p_d3l_1 | 0.891 | 0.901 | 0.987 | 0.862 | 0.999 |
| es_qmux_d3lci_1 | 0.910 | 0.829 | 0.937 | 0.835 | 0.991 |
| es_qmux_d3lin_1 | 0.918 | 0.877 | 0.966 | 0.857 | 0.988 |
| es_qmux_dom_1 | 0.910 | 0.820 | 0.907 | 0.866 | 0.987 |
| es_tap | - | - | - | - | - |
| es_tie_1 | - | - | - | - | - |
| es_tie_2 | - | - | - | - | - |

## ss_100C_1v60

new / old, etchsizer__ss_100C_1v60.lib (each figure at the tables' middle input transition; delay and energy: the largest over the cell's arcs; capacitance: the mean over its inputs)

| cell | pin capacitance | delay, smallest load | delay, largest load | internal energy, smallest load | internal energy, largest load |
|---|---|---|---|---|---|
| es_and2_1 | 0.863 | 0.910 | 0.994 | 0.841 | 1.007 |
| es_and2_d3l_1 | 0.906 | 0.897 | 0.987 | 0.855 | 1.003 |
| es_aog_d3l_1 | 0.892 | 0.881 | 0.980 | 0.860 | 1.003 |
| es_aog_dom_1 | 0.885 | 0.877 | 0.979 | 0.860 | 1.000 |
| es_buf_1 | 0.894 | 0.930 | 0.996 | 0.874 | 1.006 |
| es_buf_2 | 0.900 | 0.940 | 0.997 | 0.882 | 1.008 |
| es_ctlif_1 | 0.903 | 0.907 | 0.978 | 0.836 | 0.997 |
| es_ctlif_2 | 0.915 | 0.913 | 0.966 | 0.848 | 0.993 |
| es_fill_1 | - | - | - | - | - |
| es_fill_2 | - | - | - | - | - |
| es_fill_4 | - | - | - | - | - |
| es_fill_8 | - | - | - | - | - |
| es_hsinv_1 | 0.910 | 0.945 | 0.999 | 0.923 | 1.007 |
| es_inv_1 | 0.910 | 0.941 | 0.999 | 0.917 | 1.008 |
| es_inv_2 | 0.922 | 0.926 | 0.999 | 0.920 | 1.008 |
| es_mux2_1 | 0.867 | 0.826 | 0.984 | 0.912 | 1.003 |
| es_nand2_1 | 0.892 | 0.934 | 0.999 | 0.902 | 1.007 |
| es_nor2_1 | 0.909 | 0.925 | 0.999 | 0.874 | 1.007 |
| es_or2_1 | 0.871 | 0.890 | 0.995 | 0.828 | 1.007 |
| es_or2p_d3l_1 | 0.888 | 0.900 | 0.993 | 0.863 | 1.005 |
| es_qmux_d3lci_1 | 0.905 | 0.840 | 0.969 | 0.841 | 1.000 |
| es_qmux_d3lin_1 | 0.922 | 0.902 | 0.979 | 0.856 | 0.998 |
| es_qmux_dom_1 | 0.897 | 0.829 | 0.948 | 0.875 | 0.995 |
| es_tap | - | - | - | - | - |
| es_tie_1 | - | - | - | - | - |
| es_tie_2 | - | - | - | - | - |
