# Fault builds raced on the kit's temporary files

With two planted faults that both rebuild the drawn core (`make lumped`), signoff built them at the same time, and one build stopped in the kit's PCell library with "No such file or directory: '/tmp/bondpad_code_pre.py'": the library writes each preprocessed PCell module to the temporary folder under a fixed name and removes it after loading, so the second build's file was removed by the first. signoff counted the failed build as a fault not caught (CI run). `make layout` and `make png` now give KLayout a temporary folder of their own under build/, so each copy of the project writes its own files.
