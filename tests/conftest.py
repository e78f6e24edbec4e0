import pytest


@pytest.fixture
def put():
    """Writes a test input at a path: None leaves it absent, "folder" makes a folder, bytes go in as they are."""

    def write(path, content):
        if content == "folder":
            path.mkdir()
        elif isinstance(content, bytes):
            path.write_bytes(content)
        elif content is not None:
            path.write_text(content)
        return path

    return write
