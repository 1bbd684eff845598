# ---------------------------------------------------------------
# records.py  --  JSON records of the benches and the model
# ---------------------------------------------------------------
import json
import pathlib


def json_object(path):
    """The JSON object in path; a ValueError names the file when it is not one."""
    path = pathlib.Path(path)
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: not JSON ({error})") from None
    if not isinstance(data, dict):
        raise ValueError(f"{path}: expected a JSON object")
    return data
