* {{ model }} L={{ length }} nfin={{ fins }} held off, gate at source, drain {{ drain_level }} V, source {{ source_level }} V
.include "{{ models }}"
.temp {{ temperature }}
vdrain drain 0 {{ drain_level }}
vgate gate 0 {{ source_level }}
vsource source 0 {{ source_level }}
vbulk bulk 0 {{ source_level }}
Noff drain gate source bulk {{ model }} L={{ length }} nfin={{ fins }}

.control
op
let {{ names.drain_current }} = -i(vdrain)
let {{ names.gate_current }} = -i(vgate)
let {{ names.source_current }} = -i(vsource)
let {{ names.bulk_current }} = -i(vbulk)
print {{ names | join(" ") }}
.endc
.end
