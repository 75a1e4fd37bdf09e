"""Copies of a report's committed case folder, whole or with one JSON record changed."""

import json
import shutil
from dataclasses import dataclass
from pathlib import Path


@dataclass(frozen=True)
class CaseFolder:
    source: Path
    # folder name of the copy, as the report's command is given it
    name: str

    def copied(self, tmp_path: Path) -> Path:
        folder = tmp_path / self.name
        shutil.copytree(self.source, folder)
        return folder

    def edited(self, tmp_path: Path, record: str, change) -> Path:
        """A copy in which change has been applied to the parsed record, a path inside the folder."""
        folder = self.copied(tmp_path)
        path = folder / record
        data = json.loads(path.read_text())
        change(data)
        path.write_text(json.dumps(data))
        return folder
